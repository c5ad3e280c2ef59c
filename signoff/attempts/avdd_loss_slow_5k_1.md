# avdd falling in 100 us in the 5 kHz mode, attempt 1

Design: the 5 kHz mode as landed, every OTA at half its 10 kHz current. Run: benches/avdd_loss.sp at fall_us = 100 and sel_5k = 1, schematic, one run at each corner.

| Corner | ready_margin_us | clamp_err_mv |
|---|---|---|
| tt | 0.080 | 5.74 |
| ss_cold | 0.151 | 6.59 |
| ss_hot | 0.147 | 6.95 |
| ff_cold | 0.047 | 4.63 |
| ff_hot | 0.103 | 4.57 |

ready falls first at every corner. The clamp row is missed at tt, ss_cold and ss_hot. Every clamped node settles to the same common-mode offset, about -6.3 mV at tt, so neither the switches nor the level at which bias_ok falls set it. While avdd falls at 18 mV/us, g1 and g2 follow it and the 3 pF Miller capacitors draw about 54 nA a side from the first stage, which the common-mode loop must absorb. At half current the loop leaves twice the error of the 10 kHz mode (2.99 mV at tt). A 200 us fall halves the error to 2.80 mV with bias_ok still falling at 1.368 V, which confirms the cause.

A remedy was drawn and not adopted: a boost in haylet_bias that returns both OTA references to their 10 kHz currents once bias_ok has been low for about 3 us, after ready has fallen and the clamp has closed, armed by a latch once bias_ok has first risen. It brought the clamp error to 0.06 to 2.0 mV over the five corners on intermediate versions, with ready still first. It also cut the margin by which bias_ok rises after the current enters its 5% band on a slow avdd ramp in the 5 kHz mode from 3.67 us to about 0.03 us at tt, with one of 8 mismatch samples at -0.01 us, for a cause not found. A flag that may rise before the current has settled is worse than the clamp error, so the boost stays out of the product until that interaction is understood.
