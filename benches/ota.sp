haylet_ota block bench
* ------------------------------------------------------------------
* ota.sp  OTA inside integrator B, one corner
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Kit passives
* ------------------------------------------------------------------
* R2 and R3 are ten 362.6 um units in series, as in the integrators.
* One 99.8 um MIM plate stands in for the 20-unit array of 22.2 um.
* The kit's MIM model has an area term and an edge bias only, so the
* plate follows the array at every cap corner to within that bias.

.include benches/rchain.inc

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
* The bias block feeds the OTA, so it sees the current of each corner
* (about 0.81 uA at ss_cold to 1.29 uA at ff_hot). Its second output
* feeds the noise copy below. The OTA's own current runs through vidd,
* the bias block's through vavdd alone. vib and vib2 read the two
* reference currents.

vavdd  avdd   0      {vdd}
vidd   avdd   avdd1  0
vpd    pd     0      0
vcmsrc cmsrc  0      0.9
rcm    cmsrc  vcm    1k

* Mode of the bias block and of the OTAs' zero resistors, 1 for 5 kHz.
* The integrating plates below stay those of the 10 kHz mode.
.param sel_5k = 0
vm5    m5     0      {sel_5k*vdd}
vm5_b  m5_b   0      {(1 - sel_5k)*vdd}
xbias  avdd   0      pd     ibias_a ibias_b bias_ok m5 m5_b haylet_bias
vib    ibias_a ibias 0
vib2   ibias_b ibias2 0

* ------------------------------------------------------------------
* Integrator B
* ------------------------------------------------------------------
* The loop is broken at the OTA inputs, where each virtual ground
* still carries its gate. A voltage run and a current run give the
* loop gain by Middlebrook's double injection. The inductors close
* the loop at DC only.

vsp    srcp   0      0.9
vsn    srcn   0      0.9
rsp    srcp   ap     1k
rsn    srcn   an     1k
xr2p   ap     vgp    0 rchain
xr2n   an     vgn    0 rchain
xcp    vgp    outp   sky130_fd_pr__cap_mim_m3_1 w=99.8 l=99.8
xcn    vgn    outn   sky130_fd_pr__cap_mim_m3_1 w=99.8 l=99.8
lfp    outp   vgp    1e9
lfn    outn   vgn    1e9

vtn    gin    vgp    dc 0 ac 0.5
vtp    gip    vgn    dc 0 ac 0.5 180
itn    0      gin    dc 0 ac 0   180
itp    0      gip    dc 0 ac 0

xdut   avdd1 0 pd vcm ibias gip gin outp outn m5 m5_b haylet_ota

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
* The specification's 5 pF output load, and R3 to integrator A's
* virtual ground, an AC ground here.

clp    outp   0      5p
cln    outn   0      5p
xr3p   outp   vga    0 rchain
xr3n   outn   vga    0 rchain
vga    vga    0      0.9

* ------------------------------------------------------------------
* Noise copy
* ------------------------------------------------------------------
* A second OTA in a DC servo gives the input-referred noise without
* the noise of R2. Its gates sit at AC ground through 1 mF. Larger
* capacitors, or inductors in the servo, slow the transient by an
* order of magnitude under the sign-off settings (ota bench, tt and
* ff_cold).

rnp    outp2  inn2   1g
rnn    outn2  inp2   1g
cnp    nzac   inp2   1m
cnn    0      inn2   1m
vnz    nzac   0      dc 0 ac 1
clp2   outp2  0      5p
cln2   outn2  0      5p
xnz    avdd 0 pd vcm ibias2 inp2 inn2 outp2 outn2 m5 m5_b haylet_ota

* ------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------

.control
save outp outn vgp vgn gip gin outp2 outn2 vidd#branch vtp#branch vtn#branch vib#branch vib2#branch

* loop gain
ac dec 20 0.1 1e9
alter vtn ac = 0
alter vtp ac = 0
alter itn ac = 0.5
alter itp ac = 0.5
ac dec 20 0.1 1e9
let vx   = ac1.v(gip)-ac1.v(gin)
let a    = (ac1.v(outp)-ac1.v(outn))/vx
let tv   = -(ac1.v(vgn)-ac1.v(vgp))/vx
let iy   = i(vtp)-i(vtn)
let ti   = iy/(1-iy)
let t    = (tv*ti-1)/(tv+ti+2)
let adb  = db(a)
let tdb  = db(t)
let aph  = 180/pi*cph(a)
let tph  = 180/pi*cph(t)

* The inductors resonate with the integrating capacitors far below
* the band, so the loop crossing taken is the last one.
meas ac a_low     find adb at=0.1
meas ac a_cross   when adb=0
meas ac a_phase   find aph when adb=0
meas ac t_cross   when tdb=0 cross=last
meas ac t_phase   find tph when tdb=0 cross=last
let dc_gain_db   = a_low
let ugf_mhz      = a_cross/1e6
let pm_deg       = 180+a_phase
let loop_ugf_mhz = t_cross/1e6
let loop_pm_deg  = 180+t_phase
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_pm_deg = $&loop_pm_deg"

* supply current and output common mode
* The inductors drop to 1 nH for the transient, so the OTA settles as a
* follower. At 1 GH they would hold their DC current through a short
* run and leave the outputs free to drift open loop.
alter lfp = 1e-9
alter lfn = 1e-9
tran 0.1u 40u
meas tran idd_avg avg i(vidd) from=30u to=40u
meas tran outp_end find v(outp) at=40u
meas tran outn_end find v(outn) at=40u
let idd_ua    = idd_avg*1e6
let vout_cm_v = (outp_end+outn_end)/2
echo "idd_ua = $&idd_ua"
echo "vout_cm_v = $&vout_cm_v"
meas tran ib_avg avg i(vib) from=30u to=40u
let ibias_ua = ib_avg*1e6
echo "ibias_ua = $&ibias_ua"

* input-referred noise, 20 Hz to 10 kHz
delete all
noise v(outp2,outn2) vnz dec 20 20 10k
let vn_uvrms = inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc

.end
