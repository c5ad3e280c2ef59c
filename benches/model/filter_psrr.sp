Haylet supply rejection, transistors or model
* ------------------------------------------------------------------
* filter_psrr.sp  avdd to differential output at 10 kHz
* ------------------------------------------------------------------
* The model bench writes the filter under test ahead of this deck, as
* haylet_dut on transistors or on the Verilog-A model, with what it
* needs. The transistors run on the fixed-seed mismatch sample that the
* model's avdd coupling is fitted on. The figure is the psrr bench's.

* ------------------------------------------------------------------
* Supply, reference, source and loads
* ------------------------------------------------------------------
vavdd  avdd    0 dc {vdd} ac 1
vvcm   vcm_src 0 0.9
rvcm   vcm_src vcm 1k
vinp   src_p   0 dc 0.9
vinn   src_n   0 dc 0.9
rinp   src_p   inp 1k
rinn   src_n   inn 1k
cloadp outp    0 5p
cloadn outn    0 5p

xdut avdd 0 vcm inp inn outp outn haylet_dut

.control
save v(outp) v(outn)
ac lin 1 10k 10k
let psrr_db = -20 * log10(abs(v(outp) - v(outn)))
echo "psrr_db = $&psrr_db"
.endc
.end
