# avdd falling in 1 us, attempt 1

Design: the first transistor cut (commit a9e22fe), with clamps from each integrator node to vcm, bias_ok without an avdd level term, and ready and the clamp taken by the sequencer on the clock.

Run: benches/avdd_loss.sp at fall_us = 1, on the first cut's cells and sequencer, one run at each corner.

| Corner | ready_margin_us | t_left_us | t_unready_us | clamp_err_mv |
|---|---|---|---|---|
| tt | -3.4802 | 0.0247 | 3.5049 | 110.6 |
| ss_cold | -3.4781 | 0.0268 | 3.5049 | 110.5 |
| ss_hot | -3.4772 | 0.0277 | 3.5049 | 123.2 |
| ff_cold | -3.4828 | 0.0220 | 3.5048 | 98.0 |
| ff_hot | -3.4819 | 0.0229 | 3.5048 | 99.0 |

Both rows are missed. The clamps to vcm reach vcm only through the path from vcm into avdd that the reset switches later removed.
