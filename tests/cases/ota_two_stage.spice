* Test input for the OTA splitter: a two-stage OTA in the shape that
* the sign-off run supplies, including a continuation line.
.subckt haylet_ota avdd avss pd vcm ibias inp inn outp outn
xm1 g1 inp tail avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xm2 g2 inn tail avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xsg1 g1 pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xm5 outp g1 avdd2 avdd
+ sky130_fd_pr__pfet_01v8_lvt w=144 l=1.2
xm6 outn g2 avdd2 avdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1.2
xrz1 g1 z1 avss sky130_fd_pr__res_high_po_1p41 l=90
xcc1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends haylet_ota
