Haylet OTA supply ripple on one mismatch sample
* ------------------------------------------------------------------
* ota_ripple.sp  OTA outputs for 1 V of avdd ripple
* ------------------------------------------------------------------
* The model bench writes a corner header with mismatch on and a fixed
* seed, the netlist and sel_5k ahead of this deck. Equal halves would
* reject avdd entirely.

* ------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------
vavdd  avdd  0 dc {vdd} ac 1
vpd    pd    0 0
vcmsrc cmsrc 0 0.9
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
csp    0    olp 1m
csn    0    oln 1m
clp    olop 0 5p
cln    olon 0 5p

.control
ac lin 1 10k 10k
let f_ripple = real(mean(frequency))
echo "ripple_hz = $&f_ripple"
let p_re = real(v(olop))
let p_im = imag(v(olop))
let n_re = real(v(olon))
let n_im = imag(v(olon))
echo "ripple_p = $&p_re $&p_im"
echo "ripple_n = $&n_re $&n_im"
.endc
.end
