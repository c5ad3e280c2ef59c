Haylet output noise, transistors or model
* ------------------------------------------------------------------
* filter_noise.sp  Differential output noise, 20 Hz to 10 kHz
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
vinp   src_p   0 dc 0.9 ac 1
vinn   src_n   0 dc 0.9
rinp   src_p   inp 1k
rinn   src_n   inn 1k
cloadp outp    0 5p
cloadn outn    0 5p

xdut avdd 0 vcm inp inn outp outn haylet_dut

* KLU gives wrong .noise results in this ngspice
.options sparse

.control
noise v(outp, outn) vinp dec 50 20 10k
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
