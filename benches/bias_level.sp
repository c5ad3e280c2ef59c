haylet_bias flag on slow avdd ramps
* ------------------------------------------------------------------
* bias_level.sp  avdd at which bias_ok rises and falls
* ------------------------------------------------------------------
* avdd ramps from 0 V to the corner's supply over ramp_ms with pd
* low, holds for a tenth of the ramp, and ramps back to 0 V.
.param ramp_ms = 1

vavdd   avdd    0       pwl(0 0 {ramp_ms*1m} {vdd} {ramp_ms*1.1m} {vdd} {ramp_ms*2.1m} 0)
vpd     pd      0       0

* Mode lines as the pdn drives them, on avdd, 1 for 5 kHz
.param sel_5k = 0
em5     m5      0       avdd 0  {sel_5k}
em5_b   m5_b    0       avdd 0  {1 - sel_5k}

xdut avdd 0 pd ibias_a ibias_b bias_ok m5 m5_b haylet_bias

* OTAs as the load, each closed as a unity-gain buffer around vcm
vvcm    vcm_src 0       0.9
rvcm    vcm_src vcm     1k
xota_a  avdd 0 pd vcm ibias_a outa_n outa_p outa_p outa_n m5 m5_b haylet_ota
xota_b  avdd 0 pd vcm ibias_b outb_n outb_p outb_p outb_n m5 m5_b haylet_ota

* level shifter gate
cflag   bias_ok 0       5f

.options method=gear

.tran 0.2u {ramp_ms*2.1m} 0 {ramp_ms*1u} uic

.control
save v(avdd) v(bias_ok)
run
let flag = v(bias_ok) - v(avdd)/2
let t_rise = -1
let t_fall = -1
meas tran t_rise when flag=0 rise=1
meas tran t_fall when flag=0 fall=last
if t_rise gt 0
  meas tran rise_level find v(avdd) at=t_rise
  let ok_rise_v = rise_level
  echo "ok_rise_v = $&ok_rise_v"
else
  echo "ERROR: bias_ok never rose"
end
if t_fall gt t_rise and t_rise gt 0
  meas tran fall_level find v(avdd) at=t_fall
  let ok_fall_v = fall_level
  echo "ok_fall_v = $&ok_fall_v"
  let hysteresis_mv = (ok_rise_v - ok_fall_v)*1e3
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "ERROR: bias_ok never fell"
end
.endc
.end
