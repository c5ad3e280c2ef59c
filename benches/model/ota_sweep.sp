Haylet OTA stage transfers for the model fit
* ------------------------------------------------------------------
* ota_sweep.sp  Input pair and second stage against slow ramps
* ------------------------------------------------------------------
* The model bench writes the corner header, the netlist, the split OTA
* (haylet_ota_split, whose first-stage nodes and second-stage gates are
* ports), sel_5k and the quiescent gate level vgate_hold ahead of this
* deck.
*
* The transfers are slow ramps in a transient, since a DC sweep with
* the bias block present falls back to gmin stepping at every point
* and takes minutes. The ramps' capacitive currents are constant and
* land in the fit's offset term, which the model drops.

* ------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------
vavdd  avdd  0 {vdd}
vpd    pd    0 0
vref   ref   0 0.9
vcmsrc cmsrc 0 0.9
rcm    cmsrc vcm 1k
vhold  hold  0 {vgate_hold}

* mode lines on avdd, m5 high for 5 kHz
em5    m5    0 avdd 0 {sel_5k}
em5_b  m5_b  0 avdd 0 {1 - sel_5k}
xbias1 avdd 0 pd ib_s1 ib_x1 ok1 m5 m5_b haylet_bias
xbias2 avdd 0 pd ib_s2 ib_s3 ok2 m5 m5_b haylet_bias
xspare ib_x1 ib_x1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Input pair against a swept input, first-stage nodes held
* ------------------------------------------------------------------
xs1    avdd 0 pd vcm ib_s1 s1p s1n s1op s1on m5 m5_b s1g1 s1g2 s1t1 s1t2 haylet_ota_split
vs1g1  s1g1 hold 0
vs1g2  s1g2 hold 0
vs1t1  s1t1 hold 0
vs1t2  s1t2 hold 0
vs1op  s1op ref 0
vs1on  s1on ref 0
vid    vidn 0 pwl(0 -0.3 10u -0.3 610u 0.3)
es1p   s1p ref vidn 0 0.5
es1n   s1n ref vidn 0 -0.5

* ------------------------------------------------------------------
* Second stage against its gates, outputs held
* ------------------------------------------------------------------
xs2    avdd 0 pd vcm ib_s2 ref ref s2op s2on m5 m5_b s2g1 s2g2 s2t1 s2t2 haylet_ota_split
vs2g1  s2g1 hold 0
vs2g2  s2g2 hold 0
vdg    dgn  0 pwl(0 -0.025 10u -0.025 610u 0.025)
es2t1  s2t1 hold dgn 0 1
es2t2  s2t2 hold dgn 0 -1
vs2op  s2op ref 0
vs2on  s2on ref 0

* ------------------------------------------------------------------
* Second stage against its outputs, gates held
* ------------------------------------------------------------------
xs3    avdd 0 pd vcm ib_s3 ref ref s3op s3on m5 m5_b s3g1 s3g2 s3t1 s3t2 haylet_ota_split
vs3g1  s3g1 hold 0
vs3g2  s3g2 hold 0
vs3t1  s3t1 hold 0
vs3t2  s3t2 hold 0
vdo    don  0 pwl(0 -0.45 10u -0.45 610u 0.45)
es3p   s3xp ref don 0 1
es3n   s3xn ref don 0 -1
vs3op  s3op s3xp 0
vs3on  s3on s3xn 0

.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
save vidn dgn don vs1g1#branch vs1g2#branch vs2op#branch vs3op#branch
tran 1u 610u 10u
linearize vidn dgn don vs1g1#branch vs1g2#branch vs2op#branch vs3op#branch
let pair_v = v(vidn)
let pair_i = i(vs1g1) - i(vs1g2)
let gate_v = v(dgn)
let gate_i = i(vs2op)
let out_v = v(don)
let out_i = i(vs3op)
wrdata sweeps.dat pair_v pair_i gate_v gate_i out_v out_i
.endc
.end
