# avdd falling in 1 us, attempt 2

Design: bias_ok with the avdd level term and its hysteresis, reset switches across the integrating capacitors, half of them driven from dvdd, and the first cut's sequencer, which drops ready and closes the clamp on the clock two cycles after bias_ok falls.

Run: benches/avdd_loss.sp at fall_us = 1, one run at each corner.

| Corner | ready_margin_us | t_left_us | t_unready_us | clamp_err_mv |
|---|---|---|---|---|
| tt | -2.4965 | 0.0249 | 2.5214 | 667.3 |
| ss_cold | -2.4888 | 0.0268 | 2.5156 | 687.7 |
| ss_hot | -2.4934 | 0.0280 | 2.5214 | 730.4 |
| ff_cold | -2.4991 | 0.0222 | 2.5213 | 595.8 |
| ff_hot | -2.4982 | 0.0231 | 2.5213 | 642.5 |

Both rows are missed. bias_ok falls within 0.5 us, and the two clock cycles of the synchroniser set the rest.
