Haylet loss of avdd during operation
* ------------------------------------------------------------------
* avdd_loss.sp  avdd falls to 0 V with the filter awake and ready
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
* avdd falls linearly from its corner value over fall_us, starting at
* 240 us, once ready is high and the outputs have settled. The 5 kHz
* mode (sel_5k = 1) takes twice the counts, so the loss comes 200 us
* later there. vcm stays up, as it does when the ADC's reference buffer
* outlives avdd.
*
* With brown = 1 avdd stops at 1.0 V, stays there 50 us and returns to
* its corner value over rise_us, by default as fast as it fell, and the
* run goes on until the sequencer has brought the filter back.
*
* A return slower than the fall runs on for the mode's wake-up limit
* and 100 us more after avdd is back, since bias_ok rises partway up
* the ramp. Every other run keeps its length.
.param sel_5k  = 0
.param fall_us = 1
.param rise_us = {fall_us}
.param brown   = 0
.param v_floor = {brown*1.0}
.param t_loss  = {240u + 200u*sel_5k}
.param t_hold  = 50u
.param t_slow  = {rise_us > fall_us ? 150u + 100u*sel_5k : 0}
.csparam t_stop = {(1 - brown)*(360u + 200u*sel_5k) + brown*(t_loss + t_hold + 250u + 200u*sel_5k + 1u*(fall_us + rise_us) + t_slow)}

vavdd avdd 0 pwl(0 {vdd} {t_loss} {vdd} {t_loss + fall_us*1u} {v_floor}
+ {t_loss + fall_us*1u + t_hold} {v_floor} {t_loss + (fall_us + rise_us)*1u + t_hold} {brown*vdd})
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
vsel sel_src 0 {sel_5k*dvdd}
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

.control
save v(avdd) v(dvdd) v(outp) v(outn) v(ready) v(vcm) v(xdut.clamp_b) v(xdut.xfilter.bias_ok)
+ v(xdut.mode_5k)
+ v(xdut.xfilter.va_p) v(xdut.xfilter.va_n) v(xdut.xfilter.ga_p) v(xdut.xfilter.ga_n)
+ v(xdut.xfilter.gb_p) v(xdut.xfilter.gb_n)
tran 0.2u $&t_stop 0 0.2u

* post.py finds the loss, the first departure of either output by
* 10 mV, the falls of ready and bias_ok, and the worst clamped node,
* and after a brown-out the return of ready and the outputs' settling.
let node_outp = v(outp)
let node_outn = v(outn)
let node_va_p = v(xdut.xfilter.va_p)
let node_va_n = v(xdut.xfilter.va_n)
let node_ga_p = v(xdut.xfilter.ga_p)
let node_ga_n = v(xdut.xfilter.ga_n)
let node_gb_p = v(xdut.xfilter.gb_p)
let node_gb_n = v(xdut.xfilter.gb_n)
let vcm = v(vcm)
let clamp_b = v(xdut.clamp_b)
let avdd = v(avdd)
let dvdd = v(dvdd)
let outp = v(outp)
let outn = v(outn)
let ready = v(ready)
let bias_ok = v(xdut.xfilter.bias_ok)
let mode_5k = v(xdut.mode_5k)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata avdd_loss.dat avdd dvdd outp outn vod voc ready clamp_b bias_ok mode_5k vcm node_outp node_outn node_va_p node_va_n node_ga_p node_ga_n node_gb_p node_gb_n
.endc
.end
