Haylet integrator B alone
* ------------------------------------------------------------------
* integ_b.sp  Lossless integrator response for its unity-gain frequency
* ------------------------------------------------------------------
.include cells/haylet_bias.spice
.include benches/rchain.inc

* Mode, 0 for 10 kHz and 1 for 5 kHz
.param sel_5k = 0

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vavdd avdd 0 {vdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k
vpd   pd_src 0 0
rpd   pd_src pd 1k
vm5   m5 0 {sel_5k * vdd}
vm5_b m5_b 0 {(1 - sel_5k) * vdd}
xbias avdd 0 pd ibias_a ibias_b bias_ok m5 m5_b haylet_bias
cbias_ok bias_ok 0 5f

* Integrator A's bias input, the other output of the bias block
xmload ibias_a ibias_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Source
* ------------------------------------------------------------------
* In the filter R2 is driven by integrator A's OTA, a low impedance.
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac -0.5

xdut avdd 0 pd vcm ibias_b inp inn outp outn gp gn m5 m5_b haylet_integ_b

* The integrator has no DC feedback of its own, so 100 Mohm across
* each capacitor holds its operating point. The pole that it adds lies
* near 80 Hz, and it moves the 0 dB crossing by under 0.01%.
rdcp gn outp 100meg
rdcn gp outn 100meg

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
* The output pins' 5 pF, and integrator A's R3 into its virtual ground
vvga  vga 0 0.9
xr3p  outp vga 0 rchain
xr3n  outn vga 0 rchain
cloadp outp 0 5p
cloadn outn 0 5p

.control
save v(outp) v(outn)
ac dec 20 100 30k
let h = v(outp) - v(outn)
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
set wr_vecnames
wrdata integ_b.dat h_re h_im
.endc
.end
