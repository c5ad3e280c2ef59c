* ------------------------------------------------------------------
* haylet_filter.spice  Tow-Thomas biquad with bias and power-down
* ------------------------------------------------------------------
.subckt haylet_filter avdd avss dvdd dvss vcm inp inn outp outn bias_en clamp bias_ok_d mode_5k

* reference and power-down
xbias avdd avss pd_a ibias_a ibias_b bias_ok m5 m5_b haylet_bias
xpdn  avdd avss dvdd dvss bias_en clamp bias_ok bias_ok_d pd_a
+     va_p va_n ga_p ga_n outp outn gb_p gb_n mode_5k m5 m5_b haylet_pdn

* lossy integrator
* The feedback from the second integrator is crossed (fbp from outn),
* which stands in for the inverting stage of the single-ended circuit.
xia avdd avss pd_a vcm ibias_a inp inn outn outp va_p va_n ga_p ga_n m5 m5_b haylet_integ_a

* lossless integrator
xib avdd avss pd_a vcm ibias_b va_p va_n outp outn gb_p gb_n m5 m5_b haylet_integ_b

* wire loads, estimated
* About 200 um of metal 2 between the blocks at 0.15 fF/um.
cva_p  va_p  avss 30f
cva_n  va_n  avss 30f
coutp  outp  avss 30f
coutn  outn  avss 30f
cpd_a  pd_a  avss 20f

.ends haylet_filter
