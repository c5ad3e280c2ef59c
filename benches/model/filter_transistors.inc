* ------------------------------------------------------------------
* filter_transistors.inc  Transistor filter as the model bench's DUT
* ------------------------------------------------------------------
* The filter is held awake by haylet_on in the mode of sel_5k, with
* its logic supply inside.

.subckt haylet_dut avdd avss vcm inp inn outp outn
vdvdd dvdd avss {dvdd}
xon   avdd avss dvdd avss vcm inp inn outp outn haylet_on sel={sel_5k}
.ends haylet_dut
