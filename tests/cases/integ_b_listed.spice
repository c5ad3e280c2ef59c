* Test input for the model bench: a netlist in which integrator B is
* a listed cell, with its subcircuit line in upper case.
.SUBCKT haylet_integ_b avdd avss pd vcm ibias inp inn outp outn gp gn m5 m5_b
xota avdd avss pd vcm ibias gp gn outp outn haylet_ota
.ends haylet_integ_b
