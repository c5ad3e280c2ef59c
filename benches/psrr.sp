Haylet supply rejection and offset
* ------------------------------------------------------------------
* psrr.sp  avdd to differential output at 10 kHz, output offset
* ------------------------------------------------------------------
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_on.inc

* ------------------------------------------------------------------
* Supplies, references, source and loads
* ------------------------------------------------------------------
vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k
vinp src_p 0 dc 0.9
vinn src_n 0 dc 0.9
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

* Mode, 0 for 10 kHz and 1 for 5 kHz
.param sel_5k = 0

xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on sel={sel_5k}

.control
save v(outp) v(outn)
op
let vos = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos"

ac lin 1 10k 10k
let ripple = abs(v(outp) - v(outn))
let psrr_db = -20 * log10(ripple)
let ripple_cm = abs(v(outp) + v(outn)) / 2
let psrr_cm_db = -20 * log10(ripple_cm)
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"
.endc
.end
