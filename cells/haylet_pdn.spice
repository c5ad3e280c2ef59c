* ------------------------------------------------------------------
* haylet_pdn.spice  Level shifters and integrator reset switches
* ------------------------------------------------------------------

.subckt haylet_pdn avdd avss dvdd dvss bias_en clamp bias_ok bias_ok_d pd_a
+ va_p va_n ga_p ga_n vb_p vb_n gb_p gb_n mode_5k m5 m5_b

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

* Switch gate driver on avdd, sw_n high while clamped
xsn_n      sw_n      open_a  avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ four 20 um gates
xsn_p      sw_n      open_a  avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow edge

* ------------------------------------------------------------------
* Mode up to avdd
* ------------------------------------------------------------------
* mode_5k passes only while bias_en is high. The shifter's pull-up
* draws 0.27 uA while its input is high (pdn testbench, tt), and the
* gate keeps it from doing so in power-down, whatever sel_5k holds.

xmg_n1     mg_b      mode_5k mg_mid dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NAND, static
xmg_n2     mg_mid    bias_en dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NAND, static
xmg_p1     mg_b      mode_5k dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND, static
xmg_p2     mg_b      bias_en dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND, static
xmg_inv_n  mg        mg_b    dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one shifter input
xmg_inv_p  mg        mg_b    dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one shifter input

* A copy of the bias_en shifter. Without dvdd, xmd_pu holds md_a_b
* high and the latch rests in the 10 kHz mode with m5 low.

xmd_n1     md_a_b    mg      avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ overpowers xmd_p1 at dvdd 1.62 V
xmd_n2     md_a      mg_b    avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as xmd_n1
xmd_p1     md_a_b    md_a    avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xmd_p2     md_a      md_a_b  avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the inputs win
xmd_keep   md_a      md_a_b  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stronger than xmd_p2 as md_a_b rises
xmd_pu1    md_pu     avss    avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small
xmd_pu2    md_a_b    avss    md_pu avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series keep the on current small

* Mode drivers on avdd, m5 high in the 5 kHz mode
xm5_pre_n  m5_pre    md_a    avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ one driver input
xm5_pre_p  m5_pre    md_a    avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ one driver input
xm5_n      m5        m5_pre  avss avss sky130_fd_pr__nfet_01v8 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ S1 and S2 gates, about 0.2 pF estimated
xm5_p      m5        m5_pre  avdd avdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ S1 and S2 gates, about 0.2 pF estimated
xm5b_n     m5_b      m5      avss avss sky130_fd_pr__nfet_01v8 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ S1, S2 and bias switch gates, about 0.5 pF estimated
xm5b_p     m5_b      m5      avdd avdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ S1, S2 and bias switch gates, about 0.5 pF estimated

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
* Reset switches across the integrating capacitors
* ------------------------------------------------------------------
* Each switch closes its OTA as a follower, so the capacitor holds no
* charge and the OTA's common-mode loop sets the nodes near vcm. The OTA
* then carries only the resistor currents through the switch, and no
* switch reaches vcm, which may stay up while avdd is at 0 V.
* Half of each switch is driven from avdd through the shifter, so the
* filter rests clamped without dvdd, and half straight from dvdd, so
* the clamp still conducts while a failing avdd falls below 1.5 V.
* Both drivers pull up through long devices, because closing the
* switches moves the outputs within 20 ns. On a loss of avdd the
* outputs then leave their value 0.05 to 0.15 us after ready falls
* (avdd_loss testbench).
* Each switched node carries 23 to 27 fF of the two switches, off.

xsd_n      sw_d      clamp_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ four 20 um gates
xsd_p      sw_d      clamp_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow edge

xrst_a_p   va_p      sw_n    ga_n avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrst_a_n   va_n      sw_n    ga_p avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrst_b_p   vb_p      sw_n    gb_n avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrst_b_n   vb_n      sw_n    gb_p avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrsd_a_p   va_p      sw_d    ga_n avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrsd_a_n   va_n      sw_d    ga_p avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrsd_b_p   vb_p      sw_d    gb_n avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrsd_b_n   vb_n      sw_d    gb_p avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends
