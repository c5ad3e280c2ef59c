.. ------------------------------------------------------------------
.. design_review.rst  Failing cases found in the plan, and their cover
.. ------------------------------------------------------------------

======================
Haylet design review
======================

1 Scope
=======

The plan of the filter was read against the Haylet specification before
any circuit was drawn, and again in a second reading of the plan. Each
row below is a case in which the plan, as first written, failed. The
plan carries every fix, and no limit of the specification was eased.
The last column says which bench or run covers the case and whether it
has been run yet. Figures in the failing cases are those of the
readings, worked by hand and on single kit units. Figures in the fix
column come from the schematic benches named there.

2 Findings
==========

The table lists each failing case with its severity, its fix and its
cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and status
   * - DR-1
     - A unit resistor sized from drawn squares of 0.35 um poly came out
       8% high, because the kit narrows the body and adds a head
       resistance. The -3 dB frequency then fell to 6.8 kHz at ss_hot.
     - High
     - The unit is sized by its simulated value at tt (84.41 kohm for
       365.3 um of the 1.41 um poly, from the passives bench).
     - The passives bench prints one unit at each corner, and the f3db
       row runs at every corner. Both run in CI.
   * - DR-2
     - With 0.35 um units the poly width moves with the transistor
       corner, so where slow transistors meet low passives (and fast
       meet high) R C spreads by 1.89, wider than the window of 13/7.
     - High
     - Units of 1.41 um poly, 20 pF per side, and the -3 dB frequency
       centred on 9.4 kHz at tt.
     - The f3db row at every corner runs in CI. The ac bench at the two
       crossings is not run yet.
   * - DR-3
     - With counts of 64 and 128, ready rose at ss_hot while the 0.5 V
       step was still 11 to 14 mV from final.
     - Medium
     - The counts start after bias_ok, with defaults of 16 and 160.
     - The wakeup bench prints ready_after_settle_us, held at 0 or more
       by the project row ready_lag at every corner in CI.
   * - DR-4
     - The sequencer started only on a falling edge of pd, so a chip
       that ties pd low and pulses rst_n never woke, and ready stayed
       high with the clock stopped.
     - High
     - One asynchronous hold term, pd or not rst_n, clears bias_en,
       ready and the counters and sets the clamp. The start follows
       the synchronised level of hold.
     - The sequencer holds this in its RTL, and the system benches start
       it from hold. Its self-checking bench and reset test are not
       built yet and stand in the pending list.
   * - DR-5
     - The sequencer could not see avdd, so with avdd late it raised
       ready over an unpowered filter. With dvdd at 0 V the level
       shifters could power up into the on state.
     - High
     - The bias block gives bias_ok, shifted down to dvdd. The counts
       run only while it is high, and its fall re-clamps the filter.
       The shifters rest in the power-down state with dvdd at 0 V.
     - The supply_order bench holds the power-down network with avdd or
       dvdd at 0 V, each latch from both states, at every corner in CI.
       The pdn bench drops avdd during operation, and the rows
       avdd_loss_ready and avdd_loss_clamp hold ready and the clamp to
       it. Whole-filter runs with avdd late and with dvdd at 0 V,
       outside CI, are not run yet.
   * - DR-6
     - Counts summing over 297 cycles broke the 300 us wake-up, and a
       settle count of 0 opened the clamp before the bias settled.
     - Medium
     - The counts saturate (see DR-7 for the order).
     - The rows of DR-7. Counts of 0 and 255 both saturate to the
       largest legal sum of 250 cycles, which counts_wakeup holds.
   * - DR-7
     - The saturation of DR-6 left ready_count free down to 0. Counts of
       16 and 0 raise ready about 135 us before the outputs settle at the
       lowest f0, and 240 and 10 give valid outputs only at about 406 us.
       The plan did not say which count gives way at 255 and 255.
     - High
     - ready_count saturates first, to 150 to 246, and settle_count then
       to 4 to 250 minus ready_count.
     - The wakeup bench at counts 0 and 255 at ss_cold and ss_hot, with
       the project rows counts_wakeup and counts_ready_lag, in CI.
   * - DR-8
     - With dvdd up and avdd at 0 V both inputs of the bias_ok shifter
       are low, so its latch keeps or picks either state. A stored 1
       lets the sequencer raise ready over an unpowered filter, and a
       fast loss of avdd can keep ready high.
     - High
     - The bias_ok shifter settles with bias_ok_d low when both inputs
       are low, by a weak default pull-up on its inverted node.
     - The project row no_avdd_ready on the supply_order bench, from
       both latch states at every corner, and the rows avdd_loss_ready
       and avdd_loss_clamp on the pdn bench, which drops avdd during
       operation, all in CI.

3 Checked and found sound
=========================

The reading also worked through the headroom of the NMOS input pair at
ss_cold, the Q shift from finite bandwidth under the constant-gm bias,
differential stability with the 5 pF load, the noise and distortion
budgets, the active current, and the CPU time of CI. None of these
failed on paper. Each has a row in CI but the CPU time, which the CI
script prints.
