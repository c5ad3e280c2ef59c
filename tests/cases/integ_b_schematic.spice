* Test input for the loop opener: integrator B holding an OTA instance,
* as the schematic has it. The OTA comes from integ_a_schematic.spice.
.subckt haylet_integ_b avdd avss pd vcm ibias inp inn outp outn gp gn m5 m5_b
xota avdd avss pd vcm ibias gp gn outp outn haylet_ota
xr2p_0 inp gn avss sky130_fd_pr__res_high_po_1p41 l=362.6
.ends haylet_integ_b
