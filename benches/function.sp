Haylet function from power-down with the sequencer
* ------------------------------------------------------------------
* function.sp  Wake-up, then passband gain and 40 kHz attenuation
* ------------------------------------------------------------------
* KLU solver: every figure that the deck prints at tt agrees with the
* default solver's.
.options klu

.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_macro.inc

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
* sel_5k is 1 for the 5 kHz mode
.param sel_5k = 0

* 1 MHz clock with 5 ns edges, pd released at 5 us.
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
* Two tones at the source, 1 kohm each side, 5 pF loads
* ------------------------------------------------------------------
* 1 kHz in the passband and 40 kHz above the corner, 0.5 Vpp
* differential in all.
vinp src_p 0 dc 0 sin(0 0.1 1k) 
vinn src_n 0 dc 0 sin(0 -0.1 1k)
vinp2 tone_p src_p sin(0.9 0.025 40k)
vinn2 tone_n src_n sin(0.9 -0.025 40k)
rinp tone_p inp 1k
rinn tone_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn clk rst_n pd sel_5k ready haylet_macro

* Run length. post.py takes both tones from the last 1 ms, one period
* of 1 kHz and 40 of 40 kHz. The outputs have settled from the wake-up
* by 300 us, and by 500 us in the 5 kHz mode, which wakes about twice
* as slowly.
.csparam t_stop = {1.3m + 0.2m*sel_5k}

.control
save v(outp) v(outn) v(tone_p) v(tone_n) v(ready)
tran 0.5u $&t_stop 0 0.5u
meas tran ready_at when v(ready)=0.9 rise=1
let ready_us = ready_at * 1e6
echo "ready_us = $&ready_us"
linearize v(outp) v(outn) v(tone_p) v(tone_n)
let vod = v(outp) - v(outn)
let vid = v(tone_p) - v(tone_n)
set wr_singlescale
set wr_vecnames
wrdata function.dat vod vid
.endc
.end
