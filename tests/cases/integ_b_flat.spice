* Test input for the loop opener: integrator B as a flat extracted
* netlist, in the terminal order that the extraction writes.
.subckt haylet_integ_b avdd avss pd vcm ibias inp inn outp outn gp gn m5 m5_b
X3 xota_tail gn xota_g2 avss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X4 xota_tail gp xota_g1 avss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X9 avdd xota_cmfb xota_g1 avdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=3
X11 xota_cmfb xota_cmfb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6.1 l=3
X12 gn m5 tp avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X13 gp outn sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
C0 gn avss 2.1f
.ends haylet_integ_b
