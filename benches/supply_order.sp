Haylet power-down network with one supply missing
* ------------------------------------------------------------------
* supply_order.sp  Shifter states with avdd or dvdd at 0 V
* ------------------------------------------------------------------
* Each latch starts from both of its states, since the simulator
* could otherwise pick the safe one by chance.

.param avdd_on  = 0
.param dvdd_on  = 1
.param ok_start = 1
.param en_start = 1

vavdd avdd 0 {vdd*avdd_on}
vdvdd dvdd 0 {dvdd*dvdd_on}

* vcm comes from avdd's reference buffer and is absent with it
vvcm  vcm_src 0 {0.9*avdd_on}
rvcm  vcm_src vcm 1k

* ------------------------------------------------------------------
* Sequencer outputs asking for an active filter, through kit buffers
* ------------------------------------------------------------------
xbuf_en    dvdd 0 0 dvdd dvdd bias_en sky130_fd_sc_hd__buf_2
xbuf_clamp 0    0 0 dvdd dvdd clamp   sky130_fd_sc_hd__buf_2

* Mode, 1 for 5 kHz
.param sel_5k = 0
vsel       sel_src 0 {sel_5k*dvdd*dvdd_on}
xbuf_mode  sel_src 0 0 dvdd dvdd mode_5k sky130_fd_sc_hd__buf_2

* bias_ok of the bias block, absent with avdd
vok  ok_src 0 {vdd*avdd_on}
rok  ok_src bias_ok 10k
cok  bias_ok_d 0 2f

xpdn avdd 0 dvdd 0 bias_en clamp bias_ok bias_ok_d pd_a
+ va_p va_n ga_p ga_n vb_p vb_n gb_p gb_n mode_5k m5 m5_b haylet_pdn

* ------------------------------------------------------------------
* Next stages, stood in by their loads
* ------------------------------------------------------------------
* pd_a drives the power-down gates of the bias block and both OTAs.
* The switch nodes sit on 1 pF and a 1 Mohm path to vcm.
cpd_a pd_a 0 50f
cm5   m5   0 0.3p
cm5_b m5_b 0 0.5p
rva_p va_p vcm 1meg
rva_n va_n vcm 1meg
rga_p ga_p vcm 1meg
rga_n ga_n vcm 1meg
rvb_p vb_p vcm 1meg
rvb_n vb_n vcm 1meg
rgb_p gb_p vcm 1meg
rgb_n gb_n vcm 1meg
cva_p va_p 0 1p
cva_n va_n 0 1p
cga_p ga_p 0 1p
cga_n ga_n 0 1p
cvb_p vb_p 0 1p
cvb_n vb_n 0 1p
cgb_p gb_p 0 1p
cgb_n gb_n 0 1p

.ic v(xpdn.ok_d)={dvdd*ok_start} v(xpdn.ok_d_b)={dvdd*(1-ok_start)}
+   v(xpdn.en_a)={vdd*en_start} v(xpdn.en_a_b)={vdd*(1-en_start)}
+   v(xpdn.open_a)={vdd*en_start} v(xpdn.open_a_b)={vdd*(1-en_start)}
+   v(xpdn.md_a)={vdd*en_start} v(xpdn.md_a_b)={vdd*(1-en_start)}

.control
save v(bias_ok_d) v(pd_a) v(xpdn.sw_n) v(m5) v(avdd) i(vavdd)

* ------------------------------------------------------------------
* dvdd up, avdd at 0 V: bias_ok_d must read low
* ------------------------------------------------------------------
tran 10n 20u uic
meas tran ok_high find v(bias_ok_d) at=20u
echo "no_avdd_bias_ok_d_v = $&ok_high"

alterparam ok_start = 0
reset
tran 10n 20u uic
meas tran ok_low find v(bias_ok_d) at=20u
echo "no_avdd_bias_ok_d_v = $&ok_low"

* ------------------------------------------------------------------
* avdd up, dvdd at 0 V: the filter must rest powered down and clamped
* ------------------------------------------------------------------
alterparam avdd_on = 1
alterparam dvdd_on = 0
alterparam en_start = 1
reset
tran 10n 40u uic
meas tran pd_on find v(pd_a) at=40u
meas tran sw_on find v(xpdn.sw_n) at=40u
meas tran idd_on avg i(vavdd) from=30u to=40u
meas tran avdd_on find v(avdd) at=40u
let pd_drop_on = avdd_on - pd_on
let sw_drop_on = avdd_on - sw_on
let idd_on_na = -idd_on * 1e9
echo "no_dvdd_pd_a_drop_v = $&pd_drop_on"
echo "no_dvdd_clamp_drop_v = $&sw_drop_on"
meas tran m5_on find v(m5) at=40u
echo "no_dvdd_m5_v = $&m5_on"
echo "no_dvdd_idd_na = $&idd_on_na"

alterparam en_start = 0
reset
tran 10n 40u uic
meas tran pd_off find v(pd_a) at=40u
meas tran sw_off find v(xpdn.sw_n) at=40u
meas tran idd_off avg i(vavdd) from=30u to=40u
meas tran avdd_off find v(avdd) at=40u
let pd_drop_off = avdd_off - pd_off
let sw_drop_off = avdd_off - sw_off
let idd_off_na = -idd_off * 1e9
echo "no_dvdd_pd_a_drop_v = $&pd_drop_off"
echo "no_dvdd_clamp_drop_v = $&sw_drop_off"
meas tran m5_off find v(m5) at=40u
echo "no_dvdd_m5_v = $&m5_off"
echo "no_dvdd_idd_na = $&idd_off_na"
.endc
.end
