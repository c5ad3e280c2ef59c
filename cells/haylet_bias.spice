* ------------------------------------------------------------------
* haylet_bias.spice  Constant-gm bias with start-up and ready flag
* ------------------------------------------------------------------
* Beta multiplier with the core NMOS pair in weak inversion. Every
* resistor is a unit of the filter's own array (1.41 um high-sheet
* poly, 362.6 um long), so I = n Ut ln(K) / R and gm = ln(K) / R follow
* 1/R of the filter resistors. The current is PTAT over R by design.
* In the 5 kHz mode (m5 high, m5_b low) every resistor string gains
* its added units, which halves every current and so every OTA's,
* except after a loss of bias_ok (loss boost, below).
*
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).

.subckt haylet_bias avdd avss pd ibias_a ibias_b bias_ok m5 m5_b

* ------------------------------------------------------------------
* Core
* ------------------------------------------------------------------
* xn1 runs near 0.05 uA per square, xn2 thirteen times lower. Both stay
* in weak inversion at every corner: in transients at all five corners
* the gm/Id of xn1 is at least 0.90 of that of an xn2 unit.

* PMOS mirror, strong inversion for matching at 0.25 uA a unit
xp1_0     ncascode pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_1     ncascode pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_0     pbias    pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_1     pbias    pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak-inversion pair, K = 13 separate units
xn1       nbias    nbias avss  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_0     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_1     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_2     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_3     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_4     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_5     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_6     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_7     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_8     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_9     ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_10    ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_11    ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_12    ndrain   nbias rtop  avss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cascode xn2 with its drain held one Vgs above nbias, LVT to keep
* headroom at 1.62 V. Without it DIBL of xn2 moved the current by 2.7%
* between 1.62 and 1.98 V at tt, with it by 0.5%.
xcas1     ncascode ncascode nbias  avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_0   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_1   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_2   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_3   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source resistor, two filter units, 0.98 uA at the outputs with K = 13
xr0       rtop     rmid  avss sky130_fd_pr__res_high_po_1p41 l=362.6
xr1       rmid     rmode avss sky130_fd_pr__res_high_po_1p41 l=362.6

* Two more units in the 5 kHz mode halve every current (0.48 uA at
* the outputs, startup testbench, tt). xr_mode shorts them in the
* 10 kHz mode with 159 to 277 ohm over the five corners, 0.11 to
* 0.14% of the two units, and sits at the grounded end for full gate
* drive. It moved the 10 kHz current by 0.12% at tt.
xr2       rmode    rmode1 avss sky130_fd_pr__res_high_po_1p41 l=362.6
xr3       rmode1   avss  avss sky130_fd_pr__res_high_po_1p41 l=362.6
xr_mode   rmode    m5_b  avss  avss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------
* Four core units each, 0.98 uA into the OTA's bias diode at tt. L = 8
* keeps the current within 1.2% over 0.3 V to avdd - 0.5 V at the pin
* at every corner, so no cascode is needed.
xouta_0   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xouta_1   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xouta_2   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xouta_3   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_0   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_1   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_2   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_3   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Loss boost, 5 kHz mode. Once bias_ok falls after having been high,
* each output gains a copy of itself, so both OTAs return to their
* 10 kHz currents while the clamp holds. A falling avdd drags g1 and g2
* down with it, and the Miller capacitors then draw about 54 nA a side
* from the first stage, which the half-current common-mode loop met
* with 4.6 to 7.0 mV of error on the clamped nodes. With the boost the
* worst node comes within 0.06 to 3.43 mV of vcm on the schematic and
* 0.03 to 4.75 mV with integrator A extracted, the most at ss_cold, and
* ready still falls first (avdd_loss testbench, 100 us fall, five
* corners). The copies are short because
* their accuracy does not matter here. Each copy is switched at its
* source by one gated enable, so its drain never leaves ibias_a and no
* edge reaches it in the 10 kHz mode. Switched at the drain through a
* chain gated by m5_b, bias_ok and the latch, a floating node spilled
* onto ibias_a as bias_ok rose and the startup testbench saw the
* current leave its band.
xbsw_a     boost_a  boost_b  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58
xboost_a   ibias_a  pbias    boost_a  avdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1   ad=0.145  as=0.145  pd=1.58  ps=1.58
xbsw_b     boost_b1 boost_b  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58
xboost_b   ibias_b  pbias    boost_b1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1   ad=0.145  as=0.145  pd=1.58  ps=1.58

* boost = m5 and armed and not ok_late
xbst_p0    bst_m0   m5_b     avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbst_p1    bst_m1   held_b   bst_m0   avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbst_p2    boost    ok_late  bst_m1   avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbst_n0    boost    m5_b     avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbst_n1    boost    held_b   avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbst_n2    boost    ok_late  avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbst_invn  boost_b  boost    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbst_invp  boost_b  boost    avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ok_late follows bias_ok down through a starved pull-down and takes
* about 3 us to fall at tt (avdd_loss testbench, schematic), so the
* boost starts after ready has fallen and the clamp has closed. Without
* the delay an output left 10 mV of its value 21 ns before ready fell.
xlate_invn ok_n     bias_ok  avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xlate_invp ok_n     bias_ok  avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlate_p    ok_late  ok_n     avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlate_n    ok_late  ok_n     late_s   avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xlate_s    late_s   nbias    avss     avss sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29   as=0.29   pd=2.58  ps=2.58
xlate_cap  avss     ok_late  avss     avss sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58   as=0.58   pd=4.58  ps=4.58

* Armed once bias_ok and ok_late are both high, cleared while sense is
* low (start-up, power-down), so the boost never runs before the first
* bias_ok and the current still settles ahead of the flag. Set from
* bias_ok alone it raced ok_late at start-up. Set from ok_late alone,
* the floating ok_late armed it on a slow avdd ramp, and the current
* entered its band 0.02 us before bias_ok rose (startup testbench,
* case 2, tt, 5 kHz mode).
xarm_p1    arm_m1   sense_b  avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xarm_p2    armed    armed_b  arm_m1   avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xarm_n1    armed    sense_b  avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xarm_n2    armed    armed_b  avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xarmb_p0   armb_m1  bias_ok  avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xarmb_p1   armb_m1  ok_late  avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xarmb_p2   armed_b  armed    armb_m1  avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xarmb_n0   armed_b  bias_ok  armb_n   avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xarmb_n1   armb_n   ok_late  avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xarmb_n2   armed_b  armed    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* The boost sees the latch through held_b, which follows a set a few us
* late through a starved pull-down and a clear at once. On a slow avdd
* ramp the simulator can accept a time step across the first rise of
* bias_ok in which the latch sets before ok_late has risen, because its
* nodes hold less charge than the charge tolerance (it stayed clear
* with that tolerance at 1e-17 C). The boost then ran for about 40 ns,
* doubled ibias_a, and bias_ok rose only 0.03 us after the current
* entered its 5% band (startup testbench, case 2, tt, 5 kHz mode,
* schematic). With held_b it rose at least 8.6 us after the band
* there in 8 mismatch samples at every corner. A loss of avdd finds
* held_b long settled, so the boost still starts with ok_late.
xheld_n    held_b   armed    held_s   avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xheld_s    held_s   nbias    avss     avss sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29   as=0.29   pd=2.58  ps=2.58
xheld_p    held_b   armed    avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xheld_cap  avss     held_b   avss     avss sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* Ratioed node start: a weak LVT pull-up against a copy of xn1. The
* pull-up gates sit on ncascode, so it is strong at zero current and
* nearly off once the core runs (31 nA at tt, 132 nA at ff_hot). LVT
* keeps it working below 1 V of avdd, where start also clears sense.
xstart_pu0  start_p1 pd       avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_pu1  start_p2 ncascode start_p1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_pu2  start    ncascode start_p2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_sink start    nbias    avss     avss sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xstart_invn start_b  start    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_invp start_b  start    avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Kick ncascode up from avdd rather than pull pbias down. Pulling pbias
* overshot to 2.7 times the final current at ff_cold. With L = 4 the
* kick peaks at 3.3 to 9.8 uA and the outputs overshoot by under 1%.
xkick       ncascode start_b  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Ready flag
* ------------------------------------------------------------------
* Half a branch copied against four xn1 units over four resistor units.
* The degenerated sink grows only logarithmically, so the copy wins at a
* fixed fraction of the final current, ln(8)/ln(13) by the weak-inversion
* law, at every corner.
xsense_p   sense    pbias    avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
xsense_n0  sense    nbias    sense_r0 avss sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xsense_n1  sense    nbias    sense_r0 avss sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xsense_n2  sense    nbias    sense_r0 avss sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xsense_n3  sense    nbias    sense_r0 avss sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xsense_r0  sense_r0 sense_r1 avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_r1  sense_r1 sense_r2 avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_r2  sense_r2 sense_r3 avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_r3  sense_r3 sense_r4 avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_rst sense    start    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* 5 kHz mode, four more units, so the I R terms and the fraction hold
xsense_r4  sense_r4 sense_r5 avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_r5  sense_r5 sense_r6 avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_r6  sense_r6 sense_r7 avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_r7  sense_r7 avss     avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xsense_mode sense_r4 m5_b    avss     avss sky130_fd_pr__nfet_01v8     w=10   l=0.5 ad=2.9    as=2.9    pd=20.58 ps=20.58

* Gate load on sense holds the flag back until the current has settled.
* It rose at least 1.2 us after the current entered its 5% band in 8
* mismatch samples at every corner (startup testbench, case 1).
xsense_cap avss     sense    avss     avss sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16   as=1.16   pd=8.58  ps=8.58

* Headroom check. xhead_tri matches xp1 and conducts once xp1 nears
* triode (ncascode a threshold above pbias), which holds the flag low
* while a slow avdd ramp starves the core. Nothing may pull headroom
* above ncascode, because the well of xhead_tri sits on ncascode: a
* pull-up here drew 12 uA through its drain junction with pd high (tt).
xhead_tri  headroom pbias    ncascode ncascode sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhead_n    headroom nbias    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Supply level. A copy of the xp1 branch runs into the same two diodes
* as the core over five more units, so xlvl_tri conducts an I R drop
* above the headroom limit of the core. The drop is PTAT and the diodes
* are CTAT, which holds the level in the 10 kHz mode within 1.47 to
* 1.54 V rising and 1.42 to 1.49 V falling over the five corners
* (bias_level testbench), under 1.62 V in both directions and above
* the 1.2 V at which the outputs leave their value. While bias_ok is
* high xlvl_hys shorts one unit, which gives 45 to 70 mV of hysteresis.
xlvl_p0    level    pbias    avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
xlvl_p1    level    pbias    avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
xlvl_cas   level    level    lvl_d    avss sky130_fd_pr__nfet_01v8_lvt w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xlvl_n     lvl_d    lvl_d    lvl_r0   avss sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xlvl_r0    lvl_r0   lvl_r1   avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_r1    lvl_r1   lvl_r2   avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_r2    lvl_r2   lvl_r3   avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_r3    lvl_r3   lvl_hi0  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_r4    lvl_r4   lvl_lo0  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hys   lvl_r4   bias_ok  avss     avss sky130_fd_pr__nfet_01v8     w=2    l=0.5 ad=0.58   as=0.58   pd=4.58  ps=4.58
xlvl_tri   low      pbias    level    level sky130_fd_pr__pfet_01v8_lvt w=1   l=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
xlvl_pdn   low      nbias    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* 5 kHz mode. One added unit goes below xlvl_r4, so xlvl_hys shorts
* two units, and the hysteresis keeps its voltage at half the current.
* Five more would match the other strings, but at half current the
* diodes and the mirror's overdrive lose about 120 mV (bias_level
* testbench, tt), which put the fall of bias_ok at 1.305 V at ff_cold.
* Six units above xlvl_r4 raise it to 1.353 V there. The switches
* short their groups in the 10 kHz mode with 0.3% at most of the one
* unit below and far less of the six above.
xlvl_hi0   lvl_hi0  lvl_hi1  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi1   lvl_hi1  lvl_hi2  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi2   lvl_hi2  lvl_hi3  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi3   lvl_hi3  lvl_hi4  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi4   lvl_hi4  lvl_hi5  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi5   lvl_hi5  lvl_r4   avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_lo0   lvl_lo0  avss     avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_mode_hi lvl_hi0 m5_b    lvl_r4   avss sky130_fd_pr__nfet_01v8     w=10   l=0.5 ad=2.9    as=2.9    pd=20.58 ps=20.58
xlvl_mode_lo lvl_lo0 m5_b    avss     avss sky130_fd_pr__nfet_01v8     w=10   l=0.5 ad=2.9    as=2.9    pd=20.58 ps=20.58

* bias_ok = sense and not headroom and not low
xflag_invn sense_b  sense    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflag_invp sense_b  sense    avdd     avdd sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflag_p1   flag_mid sense_b  avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xflag_p2   flag_lo  headroom flag_mid avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xflag_p3   bias_ok  low      flag_lo  avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xflag_n1   bias_ok  sense_b  avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflag_n2   bias_ok  headroom avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflag_n3   bias_ok  low      avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------
xpd_invn  pd_b     pd       avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpd_invp  pd_b     pd       avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpd_nbias nbias    pd       avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpd_pbias pbias    pd_b     avdd     avdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpd_start start    pd       avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpd_sense sense    pd       avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends haylet_bias
