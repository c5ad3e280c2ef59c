Haylet passives at one corner
* ------------------------------------------------------------------
* passives.sp  One unit resistor and one unit capacitor
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
xres  rtop 0 0 sky130_fd_pr__res_high_po_1p41 l=362.6
vres  rtop 0 dc 1
xcap  ctop 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcap  ctop 0 dc 0 ac 1

.control
op
let r_unit = 1 / abs(i(vres))
let r_kohm = r_unit / 1e3
echo "r_unit_kohm = $&r_kohm"

ac lin 1 1e6 1e6
let c_unit = abs(i(vcap)) / (2 * pi * 1e6)
let c_pf = c_unit * 1e12
echo "c_unit_pf = $&c_pf"

* R C of one integrator, ten resistor units against twenty capacitor units
let rc_us = op1.r_unit * c_unit * 10 * 20 * 1e6
let f0_khz = 1e3 / (2 * pi * rc_us)
echo "rc_us = $&rc_us"
echo "f0_khz = $&f0_khz"
.endc
.end
