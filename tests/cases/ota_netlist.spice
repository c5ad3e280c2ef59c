* Test input for the loop opener: device lines in the shape that the
* sign-off run supplies, including a continuation line.
.subckt other a b
xm0 a inp b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt haylet_ota avdd avss pd vcm ibias inp inn outp outn
xm1 d1 inp tail avss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xm2 d2 inn tail avss
+ sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xm3 d1 cmfb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2
xm4 d2 cmfb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2
xm5 cmfb cmfb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2
xc1 d1 outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends haylet_ota
