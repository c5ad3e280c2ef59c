Haylet mode change while ready
* ------------------------------------------------------------------
* mode_change.sp  sel_5k steps with the filter awake and ready
* ------------------------------------------------------------------
* KLU solver: every figure that the deck prints at tt agrees with the
* default solver's.
.options klu

.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_macro.inc

* ------------------------------------------------------------------
* Mode step
* ------------------------------------------------------------------
* The filter wakes in the other mode and sel_5k steps to to_5k once
* ready has been high for at least 60 us: at 260 us after a 10 kHz
* wake-up and at 560 us after a 5 kHz one. The run goes on after the
* step for the new mode's wake-up limit (600 or 300 us) and 100 us more,
* in which post.py takes the settled value of each output.
.param to_5k  = 1
.param t_step = {260u + (1 - to_5k)*300u}
.param t_stop = {t_step + 400u + 300u*to_5k}

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k

* ------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 100
vpd  pd_src 0 pwl(0 {dvdd} 5u {dvdd} 5.01u 0)
rpd  pd_src pd 100
vrst rst_src 0 {dvdd}
rrst rst_src rst_n 100
vsel sel_src 0 pwl(0 {(1 - to_5k)*dvdd} {t_step} {(1 - to_5k)*dvdd} {t_step + 5n} {to_5k*dvdd})
rsel sel_src sel_5k 100
cready ready 0 10f

* ------------------------------------------------------------------
* Input held at 0.5 V differential, 1 kohm each side, 5 pF loads
* ------------------------------------------------------------------
vinp src_p 0 1.15
vinn src_n 0 0.65
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn clk rst_n pd sel_5k ready haylet_macro

.tran 0.2u {t_stop} 0 0.2u

.control
save v(outp) v(outn) v(ready) v(sel_5k) v(dvdd) v(xdut.xfilter.bias_ok) v(xdut.mode_5k)
run

* post.py finds the step, the fall and the return of ready, the
* departure and the settling of the outputs, and after a change into
* the 5 kHz mode the lowest level of bias_ok.
let outp = v(outp)
let outn = v(outn)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
let ready = v(ready)
let sel_5k = v(sel_5k)
let dvdd = v(dvdd)
let bias_ok = v(xdut.xfilter.bias_ok)
let mode_5k = v(xdut.mode_5k)
set wr_singlescale
set wr_vecnames
wrdata mode_change.dat outp outn vod voc ready sel_5k bias_ok mode_5k dvdd
.endc
.end
