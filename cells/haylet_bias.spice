* ------------------------------------------------------------------
* haylet_bias.spice  Constant-gm bias with start-up and ready flag
* ------------------------------------------------------------------
* Every resistor is a unit of the filter's own array (1.41 um
* high-sheet poly, 362.6 um long), so I = n Ut ln(K) / R and the OTA
* bandwidth follow the filter's 1/(R C). In the 5 kHz mode (m5 high,
* m5_b low) every string gains its added units and every current
* halves. m5 has no load here and keeps the mode pair of the other
* blocks.
*
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).

.subckt haylet_bias avdd avss pd ibias_a ibias_b bias_ok m5 m5_b

* ------------------------------------------------------------------
* Core
* ------------------------------------------------------------------
* xn1 near 0.05 uA per square and xn2 thirteen times lower keep the
* pair in weak inversion at every corner, where the ln(K) law holds.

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

* Cascode on xn2, LVT for headroom at 1.62 V, so DIBL of xn2 moves the
* current by 0.5% over the supply range at tt.
xcas1     ncascode ncascode nbias  avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_0   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_1   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_2   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2_3   pbias    ncascode ndrain avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source resistor, two filter units, 0.98 uA at the outputs with K = 13
xr0       rtop     rmid  avss sky130_fd_pr__res_high_po_1p41 l=362.6
xr1       rmid     rmode avss sky130_fd_pr__res_high_po_1p41 l=362.6

* Two more units in the 5 kHz mode halve every current. xr_mode at
* the grounded end has full gate drive and shorts them with 159 to
* 277 ohm, 0.14% of the string at most.
xr2       rmode    rmode1 avss sky130_fd_pr__res_high_po_1p41 l=362.6
xr3       rmode1   avss  avss sky130_fd_pr__res_high_po_1p41 l=362.6
xr_mode   rmode    m5_b  avss  avss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------
* Four core units each, 0.98 uA into the OTA's bias diode at tt. L = 8
* holds the current within 1.2% over the pin's range without a cascode.
xouta_0   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xouta_1   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xouta_2   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xouta_3   ibias_a  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_0   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_1   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_2   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutb_3   ibias_b  pbias avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* Weak LVT pull-up against a copy of xn1. Its gates sit on ncascode,
* so it is strong at zero current and nearly off once the core runs
* (31 nA at tt, 132 nA at ff_hot), and LVT keeps it working below 1 V.
xstart_pu0  start_p1 pd       avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_pu1  start_p2 ncascode start_p1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_pu2  start    ncascode start_p2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_sink start    nbias    avss     avss sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8    as=5.8    pd=40.58 ps=40.58
xstart_invn start_b  start    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstart_invp start_b  start    avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* The kick lifts ncascode from avdd rather than pulling pbias down,
* which keeps the outputs' overshoot under 1%. L = 4 limits its peak
* to 3.3 to 9.8 uA.
xkick       ncascode start_b  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Ready flag
* ------------------------------------------------------------------
* A copy of the core current against four xn1 units over four
* resistor units. The degenerated sink grows only logarithmically, so
* the copy wins at a fixed fraction ln(8)/ln(13) of the final current.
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

* Gate load on sense, so the flag rises after the current has settled
xsense_cap avss     sense    avss     avss sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16   as=1.16   pd=8.58  ps=8.58

* Headroom check. xhead_tri matches xp1 and conducts once xp1 nears
* triode, which holds the flag low while a slow avdd ramp starves the
* core. Its well sits on ncascode, so nothing may pull headroom above
* ncascode or its drain junction conducts.
xhead_tri  headroom pbias    ncascode ncascode sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhead_n    headroom nbias    avss     avss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Supply level. A copy of the xp1 branch into two diodes over five
* units puts xlvl_tri an I R drop above the core's headroom limit. The
* PTAT drop against the CTAT diodes holds the level under 1.62 V and
* above the 1.2 V at which the outputs leave their value. While bias_ok
* is high xlvl_hys shorts one unit for 45 to 70 mV of hysteresis.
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

* 5 kHz mode. One added unit below xlvl_r4 keeps the hysteresis in
* volts at half the current. Eight above it, three more than the other
* strings' ratio, make up the diodes' and the mirror's loss of about
* 120 mV at half current, so bias_ok falls at the 10 kHz mode's levels
* and the clamp closes while the OTAs still have headroom. The switches
* short each group in the 10 kHz mode.
xlvl_hi0   lvl_hi0  lvl_hi1  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi1   lvl_hi1  lvl_hi2  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi2   lvl_hi2  lvl_hi3  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi3   lvl_hi3  lvl_hi4  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi4   lvl_hi4  lvl_hi5  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi5   lvl_hi5  lvl_hi6  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi6   lvl_hi6  lvl_hi7  avss     sky130_fd_pr__res_high_po_1p41 l=362.6
xlvl_hi7   lvl_hi7  lvl_r4   avss     sky130_fd_pr__res_high_po_1p41 l=362.6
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
