Haylet frequency response
* ------------------------------------------------------------------
* ac.sp  -3 dB frequency and passband peaking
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
* Source, 1 kohm each side, and 5 pF loads
* ------------------------------------------------------------------
vinp src_p 0 dc 0.9 ac 0.5
vinn src_n 0 dc 0.9 ac -0.5
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

* Mode, 0 for 10 kHz and 1 for 5 kHz
.param sel_5k = 0

xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on sel={sel_5k}

.control
save v(outp) v(outn)
ac dec 100 100 200k
let gain = db(v(outp) - v(outn))
meas ac gain_lf find gain at=100
let rel = gain - gain_lf
meas ac f3db when rel=-3 fall=1
meas ac peak max rel
let f3db_khz = f3db / 1e3
echo "f3db_khz = $&f3db_khz"
echo "peak_db = $&peak"
echo "gain_lf_db = $&gain_lf"

* Differential response for the datasheet plot
let h_re = real(v(outp) - v(outn))
let h_im = imag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.dat h_re h_im
.endc
.end
