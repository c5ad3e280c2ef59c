Haylet distortion, transistors or model
* ------------------------------------------------------------------
* filter_thd.sp  Differential output record for THD
* ------------------------------------------------------------------
* The model bench writes the filter under test ahead of this deck, as
* haylet_dut on transistors or on the Verilog-A model, with what it
* needs (corner header and netlist, or model card and vdd), and the
* tone's peak a side and frequency (tone_peak, tone_hz). The record
* holds the last 2 ms.

* ------------------------------------------------------------------
* Supply, reference, source and loads
* ------------------------------------------------------------------
vavdd  avdd    0 {vdd}
vvcm   vcm_src 0 0.9
rvcm   vcm_src vcm 1k
vinp   src_p   0 dc 0.9 sin(0.9 {tone_peak} {tone_hz} 0 0 0)
vinn   src_n   0 dc 0.9 sin(0.9 {tone_peak} {tone_hz} 0 0 180)
rinp   src_p   inp 1k
rinn   src_n   inn 1k
cloadp outp    0 5p
cloadn outn    0 5p

xdut avdd 0 vcm inp inn outp outn haylet_dut

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear maxord=2

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran 0.25u 3m 1m 0.25u
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata thd.dat vod
.endc
.end
