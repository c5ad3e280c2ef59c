Haylet with vcm held up and avdd at 0 V
* ------------------------------------------------------------------
* vcm_hold.sp  Current drawn from vcm while avdd is off
* ------------------------------------------------------------------
* The ADC's reference buffer may keep vcm at 0.9 V while the chip
* gates avdd. The filter must draw nothing from it, with the sequencer
* asking for power-down and clamp, and with it asking for an active,
* released filter.
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice

.param active = 0

vavdd avdd 0 0
vdvdd dvdd 0 {dvdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 100

* Sequencer outputs through kit buffers
ven  en_src    0 {dvdd*active}
vclp clamp_src 0 {dvdd*(1-active)}
xbuf_en    en_src    0 0 dvdd dvdd bias_en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_src 0 0 dvdd dvdd clamp   sky130_fd_sc_hd__buf_2
cbias_ok_d bias_ok_d 0 2f

* Mode, 1 for 5 kHz
.param sel_5k = 0
vsel       sel_src   0 {sel_5k*dvdd}
xbuf_mode  sel_src   0 0 dvdd dvdd mode_5k sky130_fd_sc_hd__buf_2

* Input driver off, 1 kohm each side, 5 pF loads
rinp inp 0 1k
rinn inn 0 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn bias_en clamp bias_ok_d mode_5k haylet_filter

.control
save i(vvcm) i(vavdd)
tran 10n 20u uic
meas tran ivcm_pd avg i(vvcm) from=15u to=20u
let ivcm_na = abs(ivcm_pd)*1e9
echo "ivcm_na = $&ivcm_na"

alterparam active = 1
reset
tran 10n 20u uic
meas tran ivcm_on avg i(vvcm) from=15u to=20u
let ivcm_na = abs(ivcm_on)*1e9
echo "ivcm_na = $&ivcm_na"
.endc
.end
