Haylet test deck for the model bench's filling
* ------------------------------------------------------------------
* model_deck.sp  Small deck for the filling tests
* ------------------------------------------------------------------

vavdd avdd 0 {vdd}
xdut avdd 0 vcm inp inn outp outn haylet_dut
.end
