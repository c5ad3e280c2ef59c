.. ------------------------------------------------------------------
.. design_review.rst  Failing cases found in the plan, and their cover
.. ------------------------------------------------------------------

======================
Haylet design review
======================

1 Scope
=======

The plan of the filter was read against the Haylet specification before
any circuit was drawn, again in a second reading of the plan, then on
the first transistor cut, on the plan for the drawn core, on the third
landing, on the plan of the 5 kHz mode, on the landing of that mode,
and last on the plan for the drawn macro. Each row below is a case in which the plan or the circuit, as first written,
failed. The plan and the circuit carry every fix, and no limit of the
specification was eased. Figures in the failing cases are those of the
readings. The last column names the bench, row or test that covers the
case and says whether it runs in CI. Where a row is met, its worst
figure is in the results table of the README, which names the run that
made it.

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
     - The unit is sized by its simulated value at tt (83.79 kohm for
       362.6 um of the 1.41 um poly, from the passives bench).
     - The passives bench prints one unit at each corner, and the f3db
       row runs at every corner. Both run in CI.
   * - DR-2
     - With 0.35 um units the poly width moves with the transistor
       corner, so where slow transistors meet low passives (and fast
       meet high) R C spreads by 1.89, wider than the window of 13/7.
     - High
     - Units of 1.41 um poly, 20 pF per side, and the -3 dB frequency
       centred on 9.4 kHz at tt.
     - The f3db row at every corner runs in CI. The ac bench ran at the
       crossings outside CI, with its results in crossings/results.md.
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
       The avdd_loss bench lets avdd fall to 0 V in 100 us and in 1 us
       on the whole macro after ready has risen, and the rows of DR-9
       judge ready against the outputs and the clamp on its nodes. The
       whole macro with avdd arriving 500 us after pd is released and
       with dvdd at 0 V ran outside CI (crossings/results.md).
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
     - ready_count saturates first, to 150 to 226, and settle_count then
       to 24 to 250 minus ready_count (the lower bound comes from DR-22;
       it was 16 with a ready_count of up to 234 until the drawn zero
       resistor switch slowed the OTAs' recovery, Haylet design
       failures, section 8.9).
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
       both latch states at every corner, in CI. On the whole macro,
       ready falls before the outputs move when avdd falls in 100 us
       (avdd_loss_ready_slow, in CI). When avdd falls in 1 us the outputs
       move within 28 ns, before any check can act, and that row stands
       as out of reach (avdd_loss_ready_fast).
   * - DR-9
     - The rows on a loss of avdd, and the cover of DR-5 and DR-8, spoke
       of avdd lost in operation, but the pdn bench kept avdd up and let
       an ideal bias_ok source fall. On the whole macro a 100 us fall of
       avdd dropped ready 0.4 us (ss_cold) to 5.3 us (ff_hot) after an
       output had left 10 mV of its value.
     - High
     - The avdd_loss bench runs the whole macro with its sequencer and
       lets avdd fall to 0 V in 100 us and in 1 us once ready is high.
       ready is timed against the outputs, and the clamp is judged on
       the voltages of the nodes it holds. The fix itself is DR-21.
     - avdd_loss_ready_slow and avdd_loss_clamp_slow at every corner in
       CI, their figures taken by post.py with pytest tests of both
       output orders and of the worst node. The two 1 us rows stand out
       of reach with three recorded attempts (signoff/attempts/), printed
       as unmet and listed in signoff/pending.
   * - DR-10
     - The README gave 186.5 us as the worst wake-up while the same run
       reached 260.5 us with programmed counts at their extremes.
     - Medium
     - The README results table is copied from the tables of the run by
       scripts/results_table.py and carries every row of both
       configurations, with its worst value over all its runs, where it
       falls, and its source.
     - The README table, renewed from the final signoff runs.
   * - DR-11
     - The ideal RC floor circuit of the THD bench resolved exactly and
       said nothing of the error of the nonlinear filter.
     - Medium
     - The THD run is repeated at a tenfold tighter reltol and half the
       step, and a row holds the change in THD to 1 dB. The README says
       that the kit's poly and MIM models carry no voltage coefficient.
     - thd_convergence at every corner in CI, and a known THD through
       post.thd in the pytest tests.
   * - DR-12
     - The Makefile compared the committed integrator netlists with a
       fresh run of their generator, which is a check of signoff.
     - Low
     - [[rebuilt]] entries name both generated netlists, and the
       Makefile only builds them into build/netlists.
     - The rebuilt check of signoff/haylet.toml in CI.
   * - DR-13
     - Measurement code picked worsts that no test drove: the common mode
       was always settled, the loop picks and injection signs had no
       test, post.thd had only a missing-file test, and a pd toggled
       during the ready count read 350.5 us instead of 185.5 us.
     - Medium
     - The wake-up runs from the last release of pd.
     - pytest tests with the common mode settling last and first, a pd
       pulse during the counts, the loop bench's worst picks in both
       orders, its injection signs and their return sides, and a known
       THD, all in CI.
   * - DR-14
     - With vcm at 0.9 V and avdd at 0 V the wells of the PMOS clamp
       switches were forward-biased and about 400 uA flowed at tt.
     - High
     - The clamp is now a pair of LVT NMOS reset switches across each
       integrating capacitor, bodies on avss. No switch reaches vcm,
       which drives only the gates of the CMFB pairs.
     - vcm_with_avdd_off on the vcm_hold bench at every corner in CI
       (200 nA or less).
   * - DR-15
     - bias_ok rose at 1.18 V (ff_hot) to 1.29 V (ss_cold) on a 1 ms
       avdd ramp, so ready could rise with avdd below its range.
     - Medium
     - bias_ok carries an avdd level check with 45 to 70 mV of
       hysteresis. The README states that the figures hold from 1.62 V.
     - bias_ok_rise_level and bias_ok_fall_level on 1 ms and 10 ms ramps
       (1.30 to 1.62 V), and bias_ok_rise_mismatch on 8 samples, at every
       corner in CI.
   * - DR-16
     - The start-up on an avdd ramp was clamped to 0, the power-down
       current was taken only before the first wake-up and without the
       vcm current, and the OTA bench had an ideal 1.0 uA at every
       corner.
     - Medium
     - Case 2 of the start-up bench is timed from avdd reaching 1.62 V
       and keeps its sign. The supply bench powers down again after an
       active period and prints the vcm current. The OTA bench takes its
       current from haylet_bias.
     - startup, startup_mismatch and bias_ok_after_band (8 samples),
       idd_pd before and after activity, and the OTA figures, at every
       corner in CI.
   * - DR-17
     - Integrator A is lossy with a DC gain of 0.70, so a unity-gain
       frequency of the block alone does not exist.
     - Medium
     - The row on the block alone is its characteristic frequency, the
       DC gain times the pole of a single-pole fit to its ac response,
       driven through 1 kohm and loaded by R2 of the next stage.
     - integ_a_fc (7.0 to 13.0 kHz) in signoff/integ_a.toml on the
       extracted core at every corner in CI, and known-answer tests of
       the fit.
   * - DR-18
     - The loop bench opened integrator A inside the OTA subcircuit, a
       name that the flat extracted netlist does not have.
     - High
     - The loop bench lists haylet_integ_a in its cells and opens it at
       gp, gn and xota_cmfb, the names that the extraction keeps. A
       schematic integrator A is flattened first. The model bench lists
       haylet_integ_a too and takes the transistor filter's -3 dB
       frequency and THD from the extracted core.
     - loop_dm and loop_cm on the extracted core at every corner in CI,
       and pytest tests on a flat and a hierarchical netlist. The row
       model_f3db compares the model with the extracted core at every
       corner in CI.
   * - DR-19
     - The OTA's CMFB resistors, CMFB capacitors and Miller capacitors
       did not fit the arrays' units within the 1% of LVS, and a 36 um
       MIM cannot be drawn as one device.
     - High
     - The OTA is written in the arrays' units: 15 sense units a side,
       one CMFB unit a side, and three Miller units a side.
     - The lvs check of signoff/integ_a.toml in CI, and the loop and OTA
       rows rerun at every corner.
   * - DR-20
     - A model with its nonlinearity after a linear A(s) reads about
       30 dB worse THD than the transistors.
     - Medium
     - The model's OTA has both stages: the input pair's tanh, the
       Miller capacitor with its zero resistor, and a second-stage
       polynomial fitted to the stage's own transfer inside the Miller
       loop. The avdd coupling of each half is fitted from an OTA
       ripple ac on one fixed-seed mismatch sample.
     - The model bench in CI prints the model's THD at 1.0 Vpp and
       1 kHz beside the transistors' at every corner (stretch rows
       model_thd, model_thd_transistors and model_thd_gap), and the row
       model_f3db holds its -3 dB frequency within 3%.
   * - DR-21
     - On a slow fall of avdd, bias_ok fell only at 1.18 to 1.29 V, after
       the outputs had left their value, and the clamp was judged by its
       gate voltage.
     - High
     - The avdd level check of DR-15, a sequencer that drops ready and
       closes the clamp as soon as bias_ok falls, and half of each reset
       switch driven from dvdd so that the clamp still conducts as avdd
       falls.
     - avdd_loss_ready_slow and avdd_loss_clamp_slow at every corner in
       CI.
   * - DR-22
     - During the settle count the biased OTAs pushed 9 to 14 uA into
       the clamps to vcm, and a node sat 24 mV from vcm at ss_cold.
     - High
     - Reset switches make each OTA a follower that carries only resistor
       currents. The OTA's output common mode was centred on vcm (it sat
       5 to 12 mV under it), and the clamp is held at least 24 cycles
       after bias_ok, because the OTAs need about 18 us at ss_cold to
       recover from their dip at bias start (16 cycles until the drawn
       zero resistor switch, Haylet design failures, section 8.9).
     - The wakeup bench gives clamp_err_mv, the worst clamped node as
       picked by post.py with pytest tests in both orders, held to 5 mV
       by clamp_hold at every corner and by counts_clamp_hold at the
       programmed extremes, in CI.
   * - DR-23
     - The model took its avdd coupling from the OTA, but its rejection
       was never printed beside the transistors', and its common-mode
       loop gain was set to the input pair's gm rather than fitted, so
       nothing showed that either was right.
     - Medium
     - The model's common-mode transconductance is fitted so that the
       bandwidth from vcm to the output common mode of the model's OTA
       matches the transistor OTA's, in each mode. The model bench
       prints the model's rejection from avdd at 10 kHz beside the
       transistors' on the same fixed-seed mismatch sample on which the
       coupling is fitted, in both modes. The model's two OTAs share
       the one fitted coupling while the transistor filter's OTAs draw
       their own mismatch, so the two rejections differ by the scatter
       between samples. In the clean-clone CI run of commit ebff448
       the model read 76.0 dB at tt against the transistors' 84.1 dB in
       the 10 kHz mode, and 70.9 against 81.2 dB in the 5 kHz mode; its
       common-mode bandwidth matched the transistor OTA's to the printed
       kHz at every corner.
     - The stretch rows model_psrr, model_psrr_transistors, model_cm_bw
       and model_cm_bw_transistors and their _5k rows print both
       figures at every corner in CI. No limit is set on the gap.
   * - DR-24
     - Supply rejection on the worst mismatch sample fell from 73.4 dB
       at the first cut to 66.6 dB (ss_cold, sample 1) with no note of
       the change that took it.
     - Medium
     - The same sample was run with the schematic and with the
       extracted integrator A (71.0 and 66.6 dB). The drawn core
       coupled 2 fF more of avdd into one virtual ground than into the
       other and loaded the two first-stage outputs unequally. The
       layout was rebalanced, every coupling between the halves now
       matches within 0.7 fF, and over 32 samples at ss_cold the worst
       reads 67.4 dB extracted against 67.6 dB on the schematic
       (doc/failures.md, section 5.5).
     - The psrr and psrr_5k rows at every corner on the extracted core
       in CI.
   * - DR-25
     - Five added level units at the grounded end of the level string
       would triple the hysteresis of bias_ok in the 5 kHz mode and
       put its fall under the 1.30 V floor at ff_cold.
     - High
     - Six added level units sit above xlvl_r4 and one below it, each
       group with its own switch, so xlvl_hys shorts two units of the
       doubled string and the hysteresis keeps its voltage. Two units
       more than the plan's five hold the fall at 1.353 V at ff_cold
       (doc/failures.md, section 8.1). In the CI run that the README
       names, bias_ok falls at 1.339 to 1.426 V and rises at 1.406 to
       1.486 V in the mode.
     - bias_ok_rise_level_5k and bias_ok_fall_level_5k on the 1 ms ramp
       at every corner in CI.
   * - DR-26
     - The mode's level shifter, held high by sel_5k through power-down,
       would draw about 0.27 uA and fail the power-down current.
     - High
     - mode_5k passes a NAND with bias_en on dvdd ahead of its shifter,
       so power-down is one state in both modes.
     - idd_pd_5k with sel_5k high on the pin, at every corner in CI.
   * - DR-27
     - The wake-up bench stopped at 450 us, before ready in a 5 kHz
       wake-up with saturated counts, and no bench changed the mode.
     - High
     - The wakeup bench runs 700 us in the 5 kHz mode. A mode-change
       bench of the whole macro steps sel_5k at its pin while ready and
       runs 700 us after the step.
     - counts_wakeup_5k and counts_ready_lag_5k at ss_cold and ss_hot,
       and the six mode_change rows in both directions at every corner,
       in CI.
   * - DR-28
     - The Miller zero resistor does not scale with the current, so the
       differential margin in the 5 kHz mode was estimated at 50 to 57
       degrees at ff_hot, under the 60 degree target.
     - Medium
     - The loop bench was run at ff_hot in the 5 kHz mode first. It gave
       61.9 degrees with the schematic integrator B, so Rz first kept
       one unit. With integrator B extracted the margin fell to 56.3
       degrees, so Rz gained a second unit of equal length in series,
       shorted by a switch in the 10 kHz mode, and the zero now scales
       with gm2 (doc/failures.md, section 8.8). With both integrators
       extracted it reads 69.1 degrees at ff_hot and 70.1 at ff_cold in
       the mode (signoff sim of the loop bench on commit cfcf8be).
       In the clean-clone CI run of commit ebff448 the worst margins
       were 69.1 degrees differential and 76.3 common-mode in the 5 kHz
       mode, and 66.5 and 77.5 in the 10 kHz mode, all at ff_hot.
     - loop_dm_5k and loop_cm_5k at every corner on the extracted core
       in CI.
   * - DR-29
     - CI took 21 min 8 s and 149 CPU-minutes with no budget, and every
       later drawn block adds extracted devices to every whole-filter
       run. Five transient benches carried four fifths of the time, and
       the CI script printed its wall time alone.
     - Medium
     - CI is held to 200 CPU-minutes and 30 minutes on 8 cores, with no
       single simulation over 10 minutes, and is first brought to about
       130 CPU-minutes. The function bench runs one period of its 1 kHz
       tone after the wake-up, transient decks take the KLU solver
       where every figure they print at tt agrees with the default
       solver's, the loss boost left the bias, and the configurations
       run side by side.
     - The CPU time that the CI script prints beside its wall time, in
       every CI run: 78 min 38 s CPU and 13 min 33 s wall in the
       clean-clone CI of commit fc636fa. The KLU comparisons and the
       minutes of each long bench are listed in the README.
   * - DR-30
     - ready and the clamp changed together, on one edge for a mode
       change and at once for a fall of bias_ok, through paths of about
       equal delay. ready led an output by only 43 ns at ff_cold on a
       change into the 5 kHz mode, 44 ns back out of it, and 46 and
       47 ns on a 100 us fall of avdd in the two modes.
     - High
     - Every way out of operation passes a LEAVE state. ready falls on
       the edge that sees a mode change and at once on a fall of
       bias_ok. The clamp closes on the next edge for a mode change and
       on the second edge after the synchronised fall of bias_ok, and
       mode_5k moves one edge after the clamp. hold still acts at once
       (doc/failures.md, section 6.2).
     - mode_change_ready_5k, mode_change_ready_10k,
       avdd_loss_ready_slow, avdd_loss_ready_slow_5k, brownout_ready and
       brownout_ready_5k at every corner with at least 0.5 us, and the
       sequencer bench, which checks each order edge by edge in both
       modes from the settle count and the active state, in CI. In the
       clean-clone CI of commit fc636fa the worst margins were 1.043 us
       into the 5 kHz mode, 1.044 us back, 3.51 and 3.13 us on a 100 us
       fall of avdd in the two modes, and 3.23 and 3.10 us in the
       brown-out.
   * - DR-31
     - The bias netlist explained several device groups by what had
       failed before, which a reader of the netlist does not need.
     - Low
     - Each group keeps a sentence or two of reason beside it, and the
       history is in doc/failures.md (sections 2 and 8).
     - Not covered by a test.
   * - DR-32
     - The loss boost was asynchronous logic inside the bias (a starved
       delay, a latch and four switched mirror copies). Its order rested
       on the delay, it had to be drawn with the bias, and it raised the
       worst power-down current from 1.96 to 4.71 nA.
     - Medium
     - The sequencer holds mode_5k low from the edge after the clamp
       closes on a fall of bias_ok until bias_ok is seen again, so both
       OTAs run at their 10 kHz currents while the clamp holds, and the
       boost left haylet_bias. With that alone the worst clamped node
       sat 5.91 mV from vcm at ss_cold in the mode, so the mode's level
       string gained two units and bias_ok now falls at the 10 kHz
       mode's levels (doc/failures.md, section 8.6). A brown-out case
       returns avdd after 50 us at 1.0 V, and the mode-change and
       avdd-loss benches print bias_ok's lowest level after the mode
       returns to 5 kHz.
     - avdd_loss_clamp_slow_5k, avdd_loss_ready_slow_5k, the brownout
       rows of both modes, startup_after_band_5k,
       bias_ok_rise_mismatch_5k, idd_pd and idd_pd_5k at every corner,
       the stretch rows brownout_ok_low_5k and mode_change_ok_low_5k,
       and the sequencer bench, in CI. In the clean-clone CI of commit
       fc636fa the worst power-down current was 1.96 nA in both modes
       and the worst clamped node in the 5 kHz mode 4.82 mV.
   * - DR-33
     - A drawn top cell as the one listed cell would be extracted flat,
       so the loop and model benches would find no integrator
       subcircuit to open, and the benches of single leaves would fall
       back to schematics.
     - High
     - Each drawn leaf stays listed with its layout key, and the decks
       of the whole filter keep including the filter's schematic. Both
       integrators are drawn and listed now, and the loop and model
       benches open both by their net names. The top cell is not drawn
       yet, so the rest of the fix, wire loads from the top cell's
       extraction and the top cell judged whole in its own
       configuration, is not built.
     - Every row of signoff/haylet.toml runs on both extracted
       integrators in CI. The top cell's own rows do not exist yet.
   * - DR-34
     - A planted circuit fault that edits only a schematic stops
       reaching the simulation once its block is drawn:
       model_r2_unit.patch edited integrator B's schematic, which the
       benches no longer run.
     - High
     - The patch edits integrator B's layout script alike, and its
       fault entry rebuilds the layout, so LVS still matches and the
       extraction carries the lost R2 unit. At tt the model bench's
       f3db_error_pct moves from 0.13% to 9.88% under the patch with
       both integrators extracted. The two bias faults still edit only
       the bias schematic, which every bench still runs, since the bias
       is not drawn.
     - The faults check of signoff run signoff/haylet.toml, in CI.
   * - DR-35
     - The first limit on the wires between the blocks on the virtual
       grounds would be read from a flat extraction, in which each net
       also carries its integrator's own wiring, so every row would
       miss before a wire between the blocks is drawn.
     - Medium
     - Each figure is to be the net's whole capacitance in the top
       cell's extraction, held to its value in the leaves' extractions
       plus 50 fF, with the two nets of a pair within 2 fF. The top
       cell is not drawn yet, so nothing of this is built.
     - None yet. The rows come with the top cell.
   * - DR-36
     - The bias, 24 resistor units of 362.6 um with two dummies, does
       not fit the strip of the first floorplan and would make the macro
       about 0.75 mm2 against 0.6 mm2.
     - Medium
     - The bias is to stand as a full-height column at the left edge
       beside integrator A's resistor array. The bias and the top cell
       are not drawn yet, so nothing of this is built.
     - None yet. The top cell's area figure comes with it.
   * - DR-37
     - A capacitance-only extraction adds a MOS for every finger and
       dummy, so each drawn block makes every whole-filter run dearer,
       and the budget had no margin for it.
     - Medium
     - CI was first brought down (DR-29). The cost of integrator B
       extracted was then measured on the function and wakeup decks at
       tt, each run alone by ngspice with one thread: the function run
       took 70.2 s of CPU against 52.1 s with B from its schematic
       (+35%), and the wakeup run 26.9 s against 19.3 s (+39%).
       The first clean-clone CI with both integrators extracted took
       31 min 15 s wall and 159.6 CPU-minutes, over the 30 minutes, with
       two cores idle (Haylet design failures, section 8.11); with the
       filter's configuration on every core, CI of commit ebff448 took
       22 min 10 s and 152.3 CPU-minutes, against 13 min 33 s and 78.6
       CPU-minutes with integrator A alone extracted. The first aim of
       130 CPU-minutes is not met.
     - The CPU and wall time that the CI script prints in every CI run.
   * - DR-38
     - With rst_n tied high from power-up the sequencer can start in a
       state that never raises bias_en; fs transistors at 1.62 V keep
       the filter from waking.
     - Medium
     - The datasheet and README state both limits.
     - None; documents only.

3 Checked and found sound
=========================

The reading also worked through the headroom of the NMOS input pair at
ss_cold, the Q shift from finite bandwidth under the constant-gm bias,
differential stability with the 5 pF load, the noise and distortion
budgets, the active current, and the CPU time of CI. None of these
failed on paper. Each has a row in CI but the CPU time, which the CI
script prints.
