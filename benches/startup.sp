haylet_bias start-up testbench
* ------------------------------------------------------------------
* startup.sp  Bias start-up time, output current and ready flag
* ------------------------------------------------------------------

.param avdd_start = {vdd}
.param pd_high    = {vdd}
.param ramp       = 100u

* supply and power-down drive
vavdd   avdd    0       pwl(0 {avdd_start} {ramp} {vdd})
vpd     pd_src  0       pwl(0 {pd_high} 20u {pd_high} 20.01u 0)
rpd     pd_src  pd      1k

* Mode lines as the pdn drives them, on avdd, 1 for 5 kHz
.param sel_5k = 0
em5     m5      0       avdd 0  {sel_5k}
em5_b   m5_b    0       avdd 0  {1 - sel_5k}

xdut avdd 0 pd ibias_a ibias_b bias_ok m5 m5_b haylet_bias

* OTAs as the load, each closed as a unity-gain buffer around vcm
vvcm    vcm_src 0       0.9
rvcm    vcm_src vcm     1k
vmeas_a ibias_a load_a  0
xota_a  avdd 0 pd vcm load_a outa_n outa_p outa_p outa_n m5 m5_b haylet_ota
vmeas_b ibias_b load_b  0
xota_b  avdd 0 pd vcm load_b outb_n outb_p outb_p outb_n m5 m5_b haylet_ota

* level shifter gate
cflag   bias_ok 0       5f

* Trapezoidal integration made the load current ring by up to 10% at
* tt, so gear is used.
.options method=gear

.control
* A > in a control line is taken as a redirection, so comparisons use
* gt and lt.
save v(avdd) v(pd) v(bias_ok) i(vmeas_a) i(vavdd)

* ------------------------------------------------------------------
* Case 1: avdd settled, pd falls at 20 us
* ------------------------------------------------------------------
tran 20n 170u 0 100n
let t_fall   = -1
let t_ok     = -1
let ia_final = -1
let idd      = -1
let half     = v(avdd)[0]/2
meas tran t_fall   when v(pd)=$&half fall=1
meas tran t_ok     when v(bias_ok)=$&half rise=1
meas tran ia_final avg i(vmeas_a) from=160u to=170u
meas tran idd      avg i(vavdd)   from=160u to=170u
let idd = -idd

* last entry into the 5% band, interpolated between samples
let outside = abs(i(vmeas_a)-ia_final) gt 0.05*ia_final
let last    = vecmax(outside*vector(length(time)))
let t_enter = -1
if last lt length(time)-1
  let next    = last+1
  let excess0 = abs(i(vmeas_a)[last]-ia_final) - 0.05*ia_final
  let excess1 = abs(i(vmeas_a)[next]-ia_final) - 0.05*ia_final
  let t_enter = time[last] + (time[next]-time[last])*excess0/(excess0-excess1)
end
let start1 = t_enter - t_fall

* A failed measure keeps its old value of -1, and then nothing is
* printed under the figure's name. A final current under 0.1 uA is
* leakage of a reference that never started.
let started = ia_final gt 1e-7
if t_fall gt 0 and t_enter gt 0 and started
  let t_start_us = start1*1e6
  echo "t_start_us = $&t_start_us"
else
  echo "ERROR: case 1 start-up not measured"
end
if started
  let ibias_ua = ia_final*1e6
  echo "ibias_ua = $&ibias_ua"
else
  echo "ERROR: no reference current"
end
if t_fall gt 0 and t_ok gt 0
  let bias_ok_delay_us = (t_ok-t_fall)*1e6
  echo "bias_ok_delay_us = $&bias_ok_delay_us"
else
  echo "ERROR: bias_ok never rose"
end
if t_ok gt 0 and t_enter gt 0 and started
  let ok_after_band_us = (t_ok-t_enter)*1e6
  echo "ok_after_band_us = $&ok_after_band_us"
else
  echo "ERROR: bias_ok against the current band not measured"
end
if idd gt 0
  let idd_total_ua = idd*1e6
  echo "idd_total_ua = $&idd_total_ua"
else
  echo "ERROR: supply current not measured"
end

* ------------------------------------------------------------------
* Case 2: pd low, avdd ramps from 0 over 100 us
* ------------------------------------------------------------------
* The operating point with avdd at 0 is singular, so the run starts
* from rest (uic), which is the state of a dead supply. The start-up is
* timed from avdd reaching 1.62 V, the bottom of its range, and is
* negative when the current has settled on the way up.
alterparam avdd_start = 0
alterparam pd_high    = 0
reset
tran 20n 250u 0 100n uic
let t_low     = -1
let t_ok2     = -1
let ia_final2 = -1
let half2     = v(avdd)[length(time)-1]/2
meas tran t_low     when v(avdd)=1.6199 rise=1
meas tran t_ok2     when v(bias_ok)=$&half2 rise=1
meas tran ia_final2 avg i(vmeas_a) from=240u to=250u

let outside2 = abs(i(vmeas_a)-ia_final2) gt 0.05*ia_final2
let last2    = vecmax(outside2*vector(length(time)))
let t_enter2 = -1
if last2 lt length(time)-1
  let next2    = last2+1
  let excess0  = abs(i(vmeas_a)[last2]-ia_final2) - 0.05*ia_final2
  let excess1  = abs(i(vmeas_a)[next2]-ia_final2) - 0.05*ia_final2
  let t_enter2 = time[last2] + (time[next2]-time[last2])*excess0/(excess0-excess1)
end

let started2 = ia_final2 gt 1e-7
if t_low gt 0 and t_enter2 gt 0 and started2
  let t_start_us = (t_enter2-t_low)*1e6
  echo "t_start_us = $&t_start_us"
else
  echo "ERROR: case 2 start-up not measured"
end
if t_ok2 gt 0 and t_enter2 gt 0 and started2
  let ok_after_band_us = (t_ok2-t_enter2)*1e6
  echo "ok_after_band_us = $&ok_after_band_us"
else
  echo "ERROR: case 2 bias_ok against the current band not measured"
end
.endc

.end
