Haylet supply current
* ------------------------------------------------------------------
* supply.sp  avdd and vcm currents in power-down and active
* ------------------------------------------------------------------
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice

* ------------------------------------------------------------------
* Supplies, references, source and loads
* ------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k
vinp src_p 0 dc 0.9
vinn src_n 0 dc 0.9
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
* Power-down until 200 us, then bias_en, then the clamp opens 50 us
* later, both through kit buffers with 10 ns source edges. The clamp
* closes again at 510 us and the filter powers down at 520 us, so the
* power-down current is taken before and after a period of activity.
ven  en_src    0 pwl(0 0 200u 0 200.01u {dvdd} 520u {dvdd} 520.01u 0)
vclp clamp_src 0 pwl(0 {dvdd} 250u {dvdd} 250.01u 0 510u 0 510.01u {dvdd})
xbuf_en    en_src    0 0 dvdd dvdd bias_en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_src 0 0 dvdd dvdd clamp   sky130_fd_sc_hd__buf_2
cbias_ok_d bias_ok_d 0 2f

* Mode held through power-down and activity, 1 for 5 kHz
.param sel_5k = 0
vsel       sel_src   0 {sel_5k*dvdd}
xbuf_mode  sel_src   0 0 dvdd dvdd mode_5k sky130_fd_sc_hd__buf_2

xdut avdd 0 dvdd 0 vcm inp inn outp outn bias_en clamp bias_ok_d mode_5k haylet_filter

.control
save i(vavdd) i(vvcm) v(outp) v(outn)
tran 0.5u 800u
meas tran idd_pd    avg i(vavdd) from=150u to=200u
meas tran idd_on    avg i(vavdd) from=450u to=500u
meas tran idd_after avg i(vavdd) from=750u to=800u
meas tran ivcm_pd    avg i(vvcm) from=150u to=200u
meas tran ivcm_after avg i(vvcm) from=750u to=800u

* Currents drawn from the supply and from vcm
let idd_pd_na     = -idd_pd * 1e9
let idd_active_ua = -idd_on * 1e6
let idd_after_na  = -idd_after * 1e9
let ivcm_pd_na    = -ivcm_pd * 1e9
let ivcm_after_na = -ivcm_after * 1e9
echo "idd_pd_na = $&idd_pd_na"
echo "ivcm_pd_na = $&ivcm_pd_na"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_na = $&idd_after_na"
echo "ivcm_pd_na = $&ivcm_after_na"
.endc
.end
