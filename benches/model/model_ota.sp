Haylet OTA, Verilog-A model
* ------------------------------------------------------------------
* model_ota.sp  Model OTA in the transistor OTA's configurations
* ------------------------------------------------------------------
* The model bench writes pre_osdi, vdd and three model cards ahead of
* this deck: ota_quiet without avdd coupling, and ota_half_p and
* ota_half_n with a unit avdd conductance on one half each.

* ------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------
vavdd  avdd  0 dc {vdd} ac 0
vcmsrc cmsrc 0 dc 0.9 ac 0
rcm    cmsrc vcm 1k

* ------------------------------------------------------------------
* Open loop, outputs held at DC by a servo through 1 mF
* ------------------------------------------------------------------
nol    avdd 0 vcm olp oln olop olon ota_quiet
rsp    olop oln 1g
rsn    olon olp 1g
csp    acp  olp 1m
csn    0    oln 1m
vac    acp  0   dc 0 ac 1
clp    olop 0 5p
cln    olon 0 5p

* ------------------------------------------------------------------
* Ripple copies, one coupled half each
* ------------------------------------------------------------------
nrp    avdd 0 vcm rpi rpj rpp rpn ota_half_p
rrpa   rpp rpj 1g
rrpb   rpn rpi 1g
crpa   0 rpi 1m
crpb   0 rpj 1m
crpc   rpp 0 5p
crpd   rpn 0 5p

nrn    avdd 0 vcm rni rnj rnp rnn ota_half_n
rrna   rnp rnj 1g
rrnb   rnn rni 1g
crna   0 rni 1m
crnb   0 rnj 1m
crnc   rnp 0 5p
crnd   rnn 0 5p

.control
set wr_singlescale
set wr_vecnames

* differential open loop
ac dec 20 1 1g
let a_re = real((v(olop) - v(olon)) / (v(olp) - v(oln)))
let a_im = imag((v(olop) - v(olon)) / (v(olp) - v(oln)))
wrdata openloop.dat a_re a_im

* output common mode from vcm
alter vac ac = 0
alter vcmsrc ac = 1
ac dec 20 1 1g
let cm = (v(olop) + v(olon)) / 2
let cm_re = real(cm)
let cm_im = imag(cm)
wrdata cm.dat cm_re cm_im
alter vcmsrc ac = 0

* each half's output for a unit admittance on either half
alter vavdd ac = 1
ac lin 1 10k 10k
let f_ripple = real(mean(frequency))
echo "ripple_hz = $&f_ripple"
let pp_re = real(v(rpp))
let pp_im = imag(v(rpp))
let np_re = real(v(rpn))
let np_im = imag(v(rpn))
let pn_re = real(v(rnp))
let pn_im = imag(v(rnp))
let nn_re = real(v(rnn))
let nn_im = imag(v(rnn))
echo "from_p = $&pp_re $&pp_im $&np_re $&np_im"
echo "from_n = $&pn_re $&pn_im $&nn_re $&nn_im"
.endc
.end
