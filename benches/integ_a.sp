Haylet integrator A alone
* ------------------------------------------------------------------
* integ_a.sp  Lossy integrator response for its characteristic frequency
* ------------------------------------------------------------------
.include cells/haylet_bias.spice

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------
vavdd avdd 0 {vdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k

* Mode at avdd levels, as the pdn drives it, 0 for 10 kHz and 1 for
* 5 kHz, into the bias and the integrator alike
.param sel_5k = 0
vm5   m5   0 {sel_5k*vdd}
vm5_b m5_b 0 {(1 - sel_5k)*vdd}

vpd   pd_src 0 0
rpd   pd_src pd 1k
xbias avdd 0 pd ibias_a ibias_b bias_ok m5 m5_b haylet_bias
cbias_ok bias_ok 0 5f

* Integrator B's bias input, the other output of the bias block
xmload ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Source, 1 kohm each side
* ------------------------------------------------------------------
* The feedback inputs come from integrator B's outputs in the filter,
* a closed-loop OTA, and sit at vcm here.
vinp  src_p 0 dc 0.9 ac 0.5
vinn  src_n 0 dc 0.9 ac -0.5
rinp  src_p inp 1k
rinn  src_n inn 1k
vfb   fb_src 0 0.9
rfbp  fb_src fbp 10
rfbn  fb_src fbn 10

xdut avdd 0 pd vcm ibias_a inp inn fbp fbn va_p va_n gp gn m5 m5_b haylet_integ_a

* ------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------
* R2 of integrator B, ten units a side into its virtual ground, and
* the wire between the integrators.
.include benches/rchain.inc

vvgb  vgb 0 0.9
xr2p  va_p vgb 0 rchain
xr2n  va_n vgb 0 rchain
cva_p va_p 0 30f
cva_n va_n 0 30f

.control
save v(va_p) v(va_n)
ac dec 20 100 30k
let h = v(va_p) - v(va_n)
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
set wr_vecnames
wrdata integ_a.dat h_re h_im
.endc
.end
