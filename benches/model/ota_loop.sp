Haylet OTA open loop, common mode and passives for the model fit
* ------------------------------------------------------------------
* ota_loop.sp  OTA open loop, common mode, noise and passives
* ------------------------------------------------------------------
* The model bench writes the corner header, the netlist and sel_5k
* ahead of this deck.

* ------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------
vavdd  avdd  0 {vdd}
vpd    pd    0 0
vcmsrc cmsrc 0 dc 0.9 ac 0
rcm    cmsrc vcm 1k

* mode lines on avdd, m5 high for 5 kHz
em5    m5    0 avdd 0 {sel_5k}
em5_b  m5_b  0 avdd 0 {1 - sel_5k}
xbias  avdd 0 pd ibias ibias_b ok m5 m5_b haylet_bias
xspare ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* OTA, outputs held at DC by a servo through 1 mF
* ------------------------------------------------------------------
xol    avdd 0 pd vcm ibias olp oln olop olon m5 m5_b haylet_ota
rsp    olop oln 1g
rsn    olon olp 1g
csp    acp  olp 1m
csn    0    oln 1m
vac    acp  0   dc 0 ac 1
clp    olop 0 5p
cln    olon 0 5p

* ------------------------------------------------------------------
* One unit of each passive, and the Miller zero resistor
* ------------------------------------------------------------------
* The zero resistor is the OTA's own: two units, the second shorted
* by its switch in the 10 kHz mode. Its low end is moved to the level
* of g1 once the operating point is known, since that sets the
* switch's resistance.
xres   rtop 0 0 sky130_fd_pr__res_high_po_1p41 l=362.6
vres   rtop 0 dc 1
xrz0   ztop zmid 0 sky130_fd_pr__res_high_po_1p41 l=90
xrz1   zmid zlow 0 sky130_fd_pr__res_high_po_1p41 l=90
xszn   zmid m5_b zlow 0    sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15      ad=1.74  as=1.74  pd=12.58 ps=12.58
xszp   zmid m5   zlow avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
vrz    ztop zlow dc 10m
vzlow  zlow 0    dc 1
xcap   ctop 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcap   ctop 0 dc 0 ac 0

* KLU gives wrong .noise results in this ngspice
.options sparse

.control
set wr_singlescale
set wr_vecnames

* operating point and passives
op
let vg0 = (v(xol.g1) + v(xol.g2)) / 2
let r_unit = 1 / abs(i(vres))
echo "vg0_v = $&vg0"
echo "r_unit_ohm = $&r_unit"
alter vzlow dc = vg0
op
let r_z = 10m / abs(i(vrz))
echo "rz_ohm = $&r_z"

* differential open loop
ac dec 20 1 1g
let vd = v(olop) - v(olon)
let vi = v(olp) - v(oln)
let a_re = real(vd / vi)
let a_im = imag(vd / vi)
wrdata openloop.dat a_re a_im

* output common mode from vcm, inputs held by the servo
alter vac ac = 0
alter vcmsrc ac = 1
ac dec 20 1 1g
let cm = (v(olop) + v(olon)) / 2
let cm_re = real(cm)
let cm_im = imag(cm)
wrdata cm.dat cm_re cm_im
alter vcmsrc ac = 0

* unit capacitor
alter vcap ac = 1
ac lin 1 1meg 1meg
let c_unit = abs(i(vcap)) / (2 * pi * 1e6)
echo "c_unit_f = $&c_unit"
alter vcap ac = 0
alter vac ac = 1

* input-referred noise
noise v(olop, olon) vac dec 10 1 1meg
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end
