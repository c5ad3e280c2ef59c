Haylet pdn with the sequencer: wake-up order, reset switch resistance, power-down current
* ------------------------------------------------------------------
* pdn.sp  haylet_pdn driven by the sequencer
* ------------------------------------------------------------------

.include benches/haylet_macro.inc

* ------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0
vdvss dvss 0 0

* ------------------------------------------------------------------
* Logic pins, 1 kohm source and 2 ns edges
* ------------------------------------------------------------------
* pd is released at 100 us. The clock runs at 1 MHz.

vclk  clk_src 0   pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)
vrst  rst_src 0   pwl(0 0 2u 0 2.002u {dvdd})
vpd   pd_src  0   pwl(0 {dvdd} 100u {dvdd} 100.002u 0)
rclk  clk_src clk 1k
rrst  rst_src rst_n 1k
rpd   pd_src  pd  1k
cclk  clk   0 5f
crst  rst_n 0 5f
cpd   pd    0 5f

* sel_5k is 1 for the 5 kHz mode
.param sel_5k = 0
vsel  sel_src 0   {sel_5k*dvdd}
rsel  sel_src sel_5k 1k
csel  sel_5k 0 5f

xlogic dvdd dvss clk rst_n pd sel_5k bias_ok_d bias_en clamp ready mode_5k haylet_logic
+ settle=16 ready_cnt=160

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------

xpdn avdd avss dvdd dvss bias_en clamp bias_ok bias_ok_d pd_a
+ va_p va_n ga_p ga_n vb_p vb_n gb_p gb_n mode_5k m5 m5_b haylet_pdn

* ------------------------------------------------------------------
* Stand-ins for the next stages
* ------------------------------------------------------------------
* bias_ok of the bias block, an avdd-level source through 10 kohm
* with 10 ns edges. It rises 25 us after pd is released.
vok   ok_src 0 pwl(0 0 125u 0 125.01u {vdd})
rok   ok_src bias_ok 10k
cok   bias_ok 0 10f

* Power-down gates of the bias block and both OTAs
cpd_a pd_a 0 50f

* Mode switch gates of both integrators and the bias block
cm5   m5   0 0.3p
cm5_b m5_b 0 0.5p

* Integrator outputs and virtual grounds, each 1 Mohm to 0.9 V and 1 pF
vnode node_ref 0 0.9
rva_p va_p node_ref 1meg
rva_n va_n node_ref 1meg
rga_p ga_p node_ref 1meg
rga_n ga_n node_ref 1meg
rvb_p vb_p node_ref 1meg
rvb_n vb_n node_ref 1meg
rgb_p gb_p node_ref 1meg
rgb_n gb_n node_ref 1meg
cva_p va_p 0 1p
cva_n va_n 0 1p
cga_p ga_p 0 1p
cga_n ga_n 0 1p
cvb_p vb_p 0 1p
cvb_n vb_n 0 1p
cgb_p gb_p 0 1p
cgb_n gb_n 0 1p

* Test current for the reset switch resistance, 2 uA from va_p to ga_n
* through the switch between 20 and 40 us
iron  0    va_p pwl(0 0 20u 0 20.1u 2u 40u 2u 40.1u 0)
iret  ga_n 0    pwl(0 0 20u 0 20.1u 2u 40u 2u 40.1u 0)

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
* The counts take twice their cycles in the 5 kHz mode, which puts
* ready near 480 us, so that run is 200 us longer.
.csparam t_stop = {330u + 200u*sel_5k}


.control
save v(clk) v(pd) v(bias_en) v(clamp) v(ready) v(bias_ok) v(bias_ok_d) v(pd_a)
+ v(va_p) v(ga_n) v(xpdn.sw_n) i(vavdd)
tran 20n $&t_stop

* Reset switch resistance at 0.9 V, from the step of the test current
let v_clamp = v(va_p) - v(ga_n)
meas tran v_off avg v_clamp from=10u to=19u
meas tran v_on  avg v_clamp from=30u to=39u
let ron_kohm = (v_on - v_off)/2u/1k

* avdd current with pd high, and once the clamp is released
meas tran i_pd avg i(vavdd) from=50u to=95u
meas tran i_on avg i(vavdd) from=200u to=320u
let idd_pd_na = -i_pd*1e9
let idd_on_na = -i_on*1e9

* Wake-up order, timed from the release of pd at 100 us
meas tran t_en      when v(bias_en)=0.9 rise=1
meas tran t_release when v(xpdn.sw_n)=0.9 fall=1
meas tran t_rdy     when v(ready)=0.9 rise=1
let t_bias_en_us = (t_en - 100u)*1e6
let t_release_us = (t_release - 100u)*1e6
let t_ready_us   = (t_rdy - 100u)*1e6
let ready_cycles = (t_rdy - t_release)*1e6

echo "ron_kohm = $&ron_kohm"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_on_na = $&idd_on_na"
echo "t_bias_en_us = $&t_bias_en_us"
echo "t_release_us = $&t_release_us"
echo "t_ready_us = $&t_ready_us"
echo "ready_cycles = $&ready_cycles"
.endc

.end
