Haylet wake-up with avdd arriving after pd is released
* ------------------------------------------------------------------
* late_avdd.sp  avdd and vcm arrive 500 us after the release of pd
* ------------------------------------------------------------------
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_macro.inc

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
* vcm comes from the ADC's reference buffer on avdd, so it follows
* avdd up. Both ramp over 10 us from 505 us.
vavdd avdd 0 pwl(0 0 505u 0 515u {vdd})
vdvdd dvdd 0 {dvdd}
vvcm  vcm_src 0 pwl(0 0 505u 0 515u 0.9)
rvcm  vcm_src vcm 1k

* ------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------
* sel_5k is 1 for the 5 kHz mode
.param sel_5k = 0

vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 100
vpd  pd_src 0 pwl(0 {dvdd} 5u {dvdd} 5.01u 0)
rpd  pd_src pd 100
vrst rst_src 0 {dvdd}
rrst rst_src rst_n 100
vsel sel_src 0 {sel_5k*dvdd}
rsel sel_src sel_5k 100
cready ready 0 10f

* ------------------------------------------------------------------
* Input held at 0.5 V differential about vcm, 5 pF loads
* ------------------------------------------------------------------
vinp src_p 0 pwl(0 0 505u 0 515u 1.15)
vinn src_n 0 pwl(0 0 505u 0 515u 0.65)
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn clk rst_n pd sel_5k ready haylet_macro

* The 5 kHz mode takes twice the counts and runs 200 us longer
.csparam t_stop = {950u + 200u*sel_5k}

.control
save v(outp) v(outn) v(pd) v(ready) v(dvdd) v(avdd)
tran 0.2u $&t_stop 0 0.2u
let half = v(dvdd)[0] / 2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_avdd when v(avdd)=1.62 rise=1
let ready_from_avdd_us = (t_ready - t_avdd) * 1e6
echo "ready_from_avdd_us = $&ready_from_avdd_us"
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
let pd = v(pd)
let ready = v(ready)
let dvdd = v(dvdd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat vod voc pd ready dvdd
.endc
.end
