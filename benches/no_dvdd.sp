Haylet with avdd up and the logic supply at 0 V
* ------------------------------------------------------------------
* no_dvdd.sp  Whole macro with dvdd at 0 V: current and clamped outputs
* ------------------------------------------------------------------
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_macro.inc

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
* avdd ramps up over 10 us. dvdd and every logic pin stay at 0 V,
* except that sel_5k may be held high from a powered domain.
.param sel_5k = 0

vavdd avdd 0 pwl(0 0 5u 0 15u {vdd})
vdvdd dvdd 0 0
vvcm  vcm_src 0 pwl(0 0 5u 0 15u 0.9)
rvcm  vcm_src vcm 1k
vlogic logic_src 0 0
rclk logic_src clk 100
rpd  logic_src pd 100
rrst logic_src rst_n 100
vsel sel_src 0 {sel_5k*dvdd}
rsel sel_src sel_5k 100
cready ready 0 10f

* ------------------------------------------------------------------
* Input held at 0.5 V differential about vcm, 5 pF loads
* ------------------------------------------------------------------
vinp src_p 0 pwl(0 0 5u 0 15u 1.15)
vinn src_n 0 pwl(0 0 5u 0 15u 0.65)
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn clk rst_n pd sel_5k ready haylet_macro

.control
save v(outp) v(outn) v(vcm) i(vavdd) v(ready)
tran 0.1u 200u
meas tran idd avg i(vavdd) from=150u to=200u
meas tran outp_end find v(outp) at=200u
meas tran outn_end find v(outn) at=200u
meas tran vcm_end find v(vcm) at=200u
meas tran ready_end find v(ready) at=200u
let idd_na = -idd * 1e9
let outp_mv = (outp_end - vcm_end) * 1e3
let outn_mv = (outn_end - vcm_end) * 1e3
echo "no_dvdd_idd_na = $&idd_na"
echo "no_dvdd_outp_mv = $&outp_mv"
echo "no_dvdd_outn_mv = $&outn_mv"
echo "no_dvdd_ready_v = $&ready_end"
.endc
.end
