# avdd falling in 1 us, attempt 3

Design: attempt 2 with a sequencer that drops ready and closes the clamp at once on the fall of bias_ok, without waiting for the clock.

Run: benches/avdd_loss.sp at fall_us = 1, one run at each corner (signoff sim).

| Corner | ready_margin_us | t_left_us | t_unready_us | clamp_err_mv |
|---|---|---|---|---|
| tt | -0.3971 | 0.0249 | 0.4220 | 745.9 |
| ss_cold | -0.4110 | 0.0268 | 0.4378 | 693.3 |
| ss_hot | -0.3027 | 0.0280 | 0.3307 | 611.4 |
| ff_cold | -0.4585 | 0.0222 | 0.4807 | 723.0 |
| ff_hot | -0.4578 | 0.0231 | 0.4809 | 760.5 |

Both rows are missed. An output leaves 10 mV of its value 22 to 28 ns after avdd starts to fall, while avdd is still 1.57 V at ss_cold and 1.92 V at ff_hot. A level check that must hold at 1.62 V cannot see that, and the OTAs are unpowered before bias_ok falls, so the followers cannot bring the nodes to vcm. A switch to vcm would draw from vcm into avdd through the OTAs' PMOS drains.
