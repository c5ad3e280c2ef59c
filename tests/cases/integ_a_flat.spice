* Test input for the loop opener: integrator A as a flat extracted
* netlist, device names renumbered and the diode's terminals swapped.
.subckt haylet_integ_a avdd avss pd vcm ibias inp inn fbp fbn outp outn gp gn
X0 xota_g1 gp xota_tail avss sky130_fd_pr__nfet_01v8_lvt ad=2.9 as=2.9 w=10 l=4
X1 xota_g2 gn xota_tail avss sky130_fd_pr__nfet_01v8_lvt ad=2.9 as=2.9 w=10 l=4
X2 xota_g1 gp xota_tail avss sky130_fd_pr__nfet_01v8_lvt ad=2.9 as=2.9 w=10 l=4
X3 avss avss avss avss sky130_fd_pr__nfet_01v8_lvt ad=2.9 as=2.9 w=10 l=4
X4 xota_g1 xota_cmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3
X5 avdd xota_cmfb xota_g2 avdd
+ sky130_fd_pr__pfet_01v8_lvt w=12 l=3
X6 avdd xota_cmfb xota_cmfb avdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=3
X7 inp a1 avss sky130_fd_pr__res_high_po_1p41 l=365.3
C0 gp avss 1.5f
C1 xota_cmfb avss 0.4f
.ends haylet_integ_a
