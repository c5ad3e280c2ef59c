Haylet frequency response, transistors or model
* ------------------------------------------------------------------
* filter_ac.sp  Differential gain and -3 dB frequency
* ------------------------------------------------------------------
* The model bench writes the filter under test ahead of this deck, as
* haylet_dut on transistors or on the Verilog-A model, with what it
* needs (corner header and netlist, or model card and vdd).

* ------------------------------------------------------------------
* Supply, reference, source and loads
* ------------------------------------------------------------------
vavdd  avdd    0 {vdd}
vvcm   vcm_src 0 0.9
rvcm   vcm_src vcm 1k
vinp   src_p   0 dc 0.9 ac 0.5
vinn   src_n   0 dc 0.9 ac -0.5
rinp   src_p   inp 1k
rinn   src_n   inn 1k
cloadp outp    0 5p
cloadn outn    0 5p

xdut avdd 0 vcm inp inn outp outn haylet_dut

.control
save v(outp) v(outn)
ac dec 100 100 200k
let gain = db(v(outp) - v(outn))
meas ac gain_lf find gain at=100
let rel = gain - gain_lf
meas ac f3db when rel=-3 fall=1
meas ac g1k find gain at=1000
echo "f3db_hz = $&f3db"
echo "gain_lf_db = $&gain_lf"
echo "gain_1k_db = $&g1k"
.endc
.end
