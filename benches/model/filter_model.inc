* ------------------------------------------------------------------
* filter_model.inc  Verilog-A filter as the model bench's DUT
* ------------------------------------------------------------------
* haylet_model is the model card that the bench writes, mode included.

.subckt haylet_dut avdd avss vcm inp inn outp outn
nfilter avdd avss vcm inp inn outp outn haylet_model
.ends haylet_dut
