* ------------------------------------------------------------------
* haylet_pdn.spice  Level shifters and clamp switches to vcm
* ------------------------------------------------------------------

.subckt haylet_pdn avdd avss dvdd dvss vcm bias_en clamp bias_ok bias_ok_d pd_a
+ va_p va_n ga_p ga_n vb_p vb_n gb_p gb_n

* Gates outside the switches are 0.5 um long or more, because a 0.15 um
* pfet leaks orders of magnitude more at ff_hot. Only nfet gates see
* the other supply's level.

* ------------------------------------------------------------------
* Input inverters on dvdd
* ------------------------------------------------------------------

xen_inv_n  en_b      bias_en dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one shifter input
xen_inv_p  en_b      bias_en dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one shifter input
xcl_inv_n  clamp_b   clamp   dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one shifter input
xcl_inv_p  clamp_b   clamp   dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one shifter input

* ------------------------------------------------------------------
* bias_en up to avdd
* ------------------------------------------------------------------
* en_a is bias_en on avdd. The long pull-up xen_pu holds en_a_b high
* whenever neither input pulls, so with dvdd at 0 V the latch falls
* into power-down from either state, and xen_keep then grounds en_a.
* The pull-up draws current only while bias_en is high. With the clamp
* shifter's it comes to 0.54 uA at tt (pdn bench, idd_on_na).

xen_n1     en_a_b    bias_en avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ overpowers xen_p1 at dvdd 1.62 V
xen_n2     en_a      en_b    avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as xen_n1
xen_p1     en_a_b    en_a    avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xen_p2     en_a      en_a_b  avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xen_keep   en_a      en_a_b  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stronger than xen_p2 as en_a_b rises
xen_pu1    en_pu     avss    avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small
xen_pu2    en_a_b    avss    en_pu avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small

* pd_a to the power-down gates of the bias block and both OTAs
xpd_n      pd_a      en_a    avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ about 50 fF of gates
xpd_p      pd_a      en_a    avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ about 50 fF of gates

* ------------------------------------------------------------------
* clamp up to avdd
* ------------------------------------------------------------------
* The inputs are crossed against the bias_en shifter: open_a is high
* while the clamp is released, so the default state that xcl_pu sets
* without dvdd is a closed clamp.

xcl_n1     open_a_b  clamp_b avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ overpowers xcl_p1 at dvdd 1.62 V
xcl_n2     open_a    clamp   avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as xcl_n1
xcl_p1     open_a_b  open_a  avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xcl_p2     open_a    open_a_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xcl_keep   open_a    open_a_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stronger than xcl_p2 as open_a_b rises
xcl_pu1    cl_pu     avss    avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small
xcl_pu2    open_a_b  avss    cl_pu avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small

* Switch gate drivers, sw_n high and sw_p low while clamped
xsn_n      sw_n      open_a  avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ eight 2 um nfet gates and xsp
xsn_p      sw_n      open_a  avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ eight 2 um nfet gates and xsp
xsp_n      sw_p      sw_n    avss avss sky130_fd_pr__nfet_01v8 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ eight 8 um pfet gates
xsp_p      sw_p      sw_n    avdd avdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ eight 8 um pfet gates

* ------------------------------------------------------------------
* bias_ok down to dvdd
* ------------------------------------------------------------------
* Mirror image of the bias_en shifter. With avdd at 0 V or lost in
* operation, xok_pu raises ok_d_b and bias_ok_d falls from either
* state of the latch.

xok_inv_n  ok_b      bias_ok avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one shifter input
xok_inv_p  ok_b      bias_ok avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one shifter input

xok_n1     ok_d_b    bias_ok dvss dvss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ overpowers xok_p1 at avdd 1.62 V
xok_n2     ok_d      ok_b    dvss dvss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as xok_n1
xok_p1     ok_d_b    ok_d    dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xok_p2     ok_d      ok_d_b  dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xok_keep   ok_d      ok_d_b  dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stronger than xok_p2 as ok_d_b rises
xok_pu1    ok_pu     dvss    dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small
xok_pu2    ok_d_b    dvss    ok_pu dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small

xokd_n     bias_ok_d ok_d_b  dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one logic input
xokd_p     bias_ok_d ok_d_b  dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one logic input

* ------------------------------------------------------------------
* Clamp switches to vcm
* ------------------------------------------------------------------
* At ss_cold with the node at 0.9 V the LVT pfet carries the switch,
* where standard devices of the same size barely conduct. The LVT
* nfet takes over at the fast corners.

xva_p_n    va_p      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xva_p_p    va_p      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)
xva_n_n    va_n      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xva_n_p    va_n      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)
xga_p_n    ga_p      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xga_p_p    ga_p      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)
xga_n_n    ga_n      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xga_n_p    ga_n      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)
xvb_p_n    vb_p      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xvb_p_p    vb_p      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)
xvb_n_n    vb_n      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xvb_n_p    vb_n      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)
xgb_p_n    gb_p      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xgb_p_p    gb_p      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)
xgb_n_n    gb_n      sw_n    vcm  avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ low resistance at ff
xgb_n_p    gb_n      sw_p    vcm  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 kohm at ss_cold (pdn bench)

.ends
