* Test input for the loop opener: integrator A holding an OTA instance,
* as the schematic has it.
.subckt haylet_ota avdd avss pd vcm ibias inp inn outp outn
xm1 g1 inp tail avss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=10 $ pair
xm2 g2 inn tail avss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=10
xl1 g1 cmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3
xl2 g2 cmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3
xd1 cmfb cmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=3
xcs1 cms outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends haylet_ota
.subckt haylet_integ_a avdd avss pd vcm ibias inp inn fbp fbn outp outn gp gn
xota avdd avss pd vcm ibias gp gn outp outn haylet_ota
xr1p_0 inp gn avss sky130_fd_pr__res_high_po_1p41 l=365.3
.ends haylet_integ_a
