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

* Mode, 0 for 10 kHz and 1 for 5 kHz
.param sel_5k = 0

xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on sel={sel_5k}

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear maxord=2 klu

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
* The second run repeats the first at a tenfold tighter reltol and
* half the step. The change in THD between them bounds the numerical
* error of the figure.
.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

tran 0.25u 3m 1m 0.25u
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata thd.dat vod

destroy all
option reltol=1e-6
tran 0.125u 3m 1m 0.125u
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata thd_fine.dat vod
.endc
.end
