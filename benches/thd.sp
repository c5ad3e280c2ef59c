Haylet distortion at 1 kHz
* ------------------------------------------------------------------
* thd.sp  THD at 1.0 Vpp differential output
* ------------------------------------------------------------------
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_on.inc

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k

* ------------------------------------------------------------------
* Source and loads
* ------------------------------------------------------------------
* 0.25 V peak each side gives 1.0 Vpp differential at 0 dB gain.
vinp src_p 0 dc 0.9 sin(0.9 0.25 1k 0 0 0)
vinn src_n 0 dc 0.9 sin(0.9 0.25 1k 0 0 180)
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on

* ------------------------------------------------------------------
* Floor of the run
* ------------------------------------------------------------------
* A linear RC of ideal parts, driven by the same source on the same
* time steps. Whatever distortion it shows is numerical, so its THD is
* the floor under the filter's figure.
rfloor src_p floor 1.6meg
cfloor floor 0 10p

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear maxord=2

.control
save v(outp) v(outn) v(floor)
tran 0.25u 3m 1m 0.25u
linearize v(outp) v(outn) v(floor)
let vod = v(outp) - v(outn)
let vfloor = v(floor) - 0.9
set wr_singlescale
set wr_vecnames
wrdata thd.dat vod vfloor
.endc
.end
