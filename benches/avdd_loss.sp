Haylet loss of avdd during operation
* ------------------------------------------------------------------
* avdd_loss.sp  avdd falls to 0 V with the filter awake and ready
* ------------------------------------------------------------------
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_macro.inc

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
* avdd falls linearly from its corner value to 0 V over fall_us,
* starting at 240 us, once ready is high and the outputs have settled.
* vcm stays up, as it does when the ADC's reference buffer outlives
* avdd.
.param fall_us = 1
.param t_loss  = 240u

vavdd avdd 0 pwl(0 {vdd} {t_loss} {vdd} {t_loss + fall_us*1u} 0)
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

xdut avdd 0 dvdd 0 vcm inp inn outp outn clk rst_n pd ready haylet_macro

.control
save v(avdd) v(dvdd) v(outp) v(outn) v(ready) v(vcm) v(xdut.clamp_b) v(xdut.xfilter.bias_ok)
+ v(xdut.xfilter.va_p) v(xdut.xfilter.va_n) v(xdut.xfilter.ga_p) v(xdut.xfilter.ga_n)
+ v(xdut.xfilter.gb_p) v(xdut.xfilter.gb_n)
tran 0.2u 360u 0 0.2u

* loss repeats t_loss, which the control block cannot read
let half    = v(dvdd)[0]/2
let loss    = 240u
let no_time = 1

* ------------------------------------------------------------------
* First departure of either output by 10 mV from its value at the loss
* ------------------------------------------------------------------
meas tran held_p find v(outp) at=$&loss
meas tran held_n find v(outn) at=$&loss
let off_p  = abs(v(outp) - held_p)
let off_n  = abs(v(outn) - held_n)
let off    = off_p + (off_n - off_p)*(off_n gt off_p)
let t_left = no_time
meas tran t_left when off=0.01 rise=1 td=$&loss

* ------------------------------------------------------------------
* ready, bias_ok and the clamp after the loss
* ------------------------------------------------------------------
let t_unready = no_time
let t_clamp   = no_time
let t_flag    = no_time
let flag = v(xdut.xfilter.bias_ok) - v(avdd)/2
meas tran t_unready when v(ready)=$&half fall=1 td=$&loss
meas tran t_clamp   when v(xdut.clamp_b)=$&half rise=1 td=$&loss
meas tran t_flag    when flag=0 fall=1 td=$&loss

if t_left lt no_time and t_unready lt no_time
  let ready_margin_us = (t_left - t_unready)*1e6
  let t_unready_us    = (t_unready - loss)*1e6
  let t_left_us       = (t_left - loss)*1e6
  echo "ready_margin_us = $&ready_margin_us"
  echo "t_unready_us = $&t_unready_us"
  echo "t_left_us = $&t_left_us"
else
  echo "ERROR: ready or the outputs never moved"
end

if t_flag lt no_time
  meas tran flag_level find v(avdd) at=$&t_flag
  let ok_fall_v = flag_level
  echo "ok_fall_v = $&ok_fall_v"
else
  echo "ERROR: bias_ok never fell"
end

* Closest approach of each clamped node to vcm within 5 us of the
* clamp command, worst node
if t_clamp lt no_time
  let from = t_clamp
  let to   = t_clamp + 5u
  let worst = 0
  let nodes = 0
  foreach node outp outn xdut.xfilter.va_p xdut.xfilter.va_n xdut.xfilter.ga_p xdut.xfilter.ga_n xdut.xfilter.gb_p xdut.xfilter.gb_n
    let error = abs(v($node) - v(vcm))
    let closest = no_time
    meas tran closest min error from=$&from to=$&to
    if closest lt no_time
      let worst = max(worst, closest)
      let nodes = nodes + 1
    end
  end
  if nodes eq 8
    let clamp_err_mv = worst*1e3
    echo "clamp_err_mv = $&clamp_err_mv"
  else
    echo "ERROR: clamped nodes not measured"
  end
else
  echo "ERROR: the clamp never closed"
end
.endc
.end
