Haylet output noise
* ------------------------------------------------------------------
* noise.sp  Differential output noise, 20 Hz to 10 kHz
* ------------------------------------------------------------------
.include cells/haylet_integ_a.spice
.include cells/haylet_integ_b.spice
.include cells/haylet_filter.spice
.include benches/haylet_on.inc

* ------------------------------------------------------------------
* Supplies, references, source and loads
* ------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm  vcm_src 0 0.9
rvcm  vcm_src vcm 1k
vinp src_p 0 dc 0.9 ac 1
vinn src_n 0 dc 0.9
rinp src_p inp 1k
rinn src_n inn 1k
cloadp outp 0 5p
cloadn outn 0 5p

* Mode, 0 for 10 kHz and 1 for 5 kHz
.param sel_5k = 0

xdut avdd 0 dvdd 0 vcm inp inn outp outn haylet_on sel={sel_5k}

* ------------------------------------------------------------------
* Lone unit resistor
* ------------------------------------------------------------------
* Shows that the kit's poly resistor makes thermal noise in .noise:
* its output density must equal sqrt(4 k T R), with R from a second
* copy at DC and T read back through a behavioural source.
vprobe rsrc 0 dc 0 ac 1
xrunit rsrc rnode 0 sky130_fd_pr__res_high_po_1p41 l=361
crunit rnode 0 10f
vrdc   rdc 0 dc 1
xrdc   rdc 0 0 sky130_fd_pr__res_high_po_1p41 l=361
btemp  tnode 0 v=temper

* KLU gives wrong .noise results in this ngspice, so use Sparse.
.options sparse

.control
op
let r_unit = 1 / abs(i(vrdc))
let kelvin = v(tnode) + 273.15
noise v(rnode) vprobe lin 2 1k 2k
let density = noise1.onoise_spectrum[0]
let expected = sqrt(4 * boltz * op1.kelvin * op1.r_unit)
let poly_noise_ratio = density / expected
echo "poly_noise_ratio = $&poly_noise_ratio"

noise v(outp, outn) vinp dec 50 20 10k
setplot noise4
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* Output density for the datasheet plot
setplot noise3
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat density
.endc
.end
