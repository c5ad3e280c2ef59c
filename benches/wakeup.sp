Haylet wake-up with the sequencer
* ------------------------------------------------------------------
* wakeup.sp  Power-down release to ready and settled outputs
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

* Programmed counts, defaults unless a row sets them
.param settle_count = 16
.param ready_count  = 160

xdut avdd 0 dvdd 0 vcm inp inn outp outn clk rst_n pd sel_5k ready haylet_macro
+ settle={settle_count} ready_cnt={ready_count}

* Run length: pd is released at 5 us, and the run goes on for the
* mode's wake-up limit (300 or 600 us) and 95 us more, in which post.py
* takes the settled value of each output and the last 20 us give the
* output common mode.
.csparam t_stop = {400u + 300u*sel_5k}
.csparam t_late = {380u + 300u*sel_5k}

.control
save v(outp) v(outn) v(pd) v(ready) v(dvdd) v(vcm) v(xdut.clamp_b)
+ v(xdut.xfilter.va_p) v(xdut.xfilter.va_n) v(xdut.xfilter.ga_p) v(xdut.xfilter.ga_n)
+ v(xdut.xfilter.gb_p) v(xdut.xfilter.gb_n)
tran 0.2u $&t_stop 0 0.2u
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
let pd = v(pd)
let ready = v(ready)
let dvdd = v(dvdd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat vod voc pd ready dvdd

* ------------------------------------------------------------------
* Clamped nodes against vcm
* ------------------------------------------------------------------
* The OTAs are biased and the input sits at 0.5 V while the clamp
* holds. post.py takes the worst node over the last 5 us before the
* clamp opens.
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
wrdata clamp.dat clamp_b dvdd vcm node_outp node_outn node_va_p node_va_n node_ga_p node_ga_n node_gb_p node_gb_n

* Output common mode against vcm once settled, where the clamp leaves
* the nodes
let common = voc - vcm
let voc_offset = 1
meas tran voc_offset avg common from=$&t_late to=$&t_stop
if voc_offset lt 1
  let voc_offset_mv = voc_offset*1e3
  echo "voc_offset_mv = $&voc_offset_mv"
else
  echo "ERROR: output common mode not measured"
end
.endc
.end
