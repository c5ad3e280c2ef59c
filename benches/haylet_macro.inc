* ------------------------------------------------------------------
* haylet_macro.inc  Haylet macro with its sequencer, for testbenches
* ------------------------------------------------------------------
* The sequencer runs in Icarus through d_cosim. Build it from the
* project root first:
*   iverilog -g2012 -o build/haylet_seq.vvp rtl/haylet_seq.sv
* signoff links the file named after $ROOT into each run folder. The
* deck must set .param dvdd and load sky130_fd_sc_hd__buf_2.

* ------------------------------------------------------------------
* Sequencer, bridges and output buffers on dvdd
* ------------------------------------------------------------------

.subckt haylet_logic dvdd dvss clk rst_n pd sel_5k bias_ok_d bias_en_b clamp_b ready mode_5k
+ settle=16 ready_cnt=160

* Pins to logic at dvdd/2
.model haylet_pin_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=100p fall_delay=100p
apins [clk rst_n pd bias_ok_d sel_5k] [clk_d rst_n_d pd_d bias_ok_dd sel_5k_d] haylet_pin_in

* Programmed counts, one static level per bit, MSB first
vsettle7 settle7 dvss {dvdd*(floor(settle/128)    - 2*floor(settle/256))}
vsettle6 settle6 dvss {dvdd*(floor(settle/64)     - 2*floor(settle/128))}
vsettle5 settle5 dvss {dvdd*(floor(settle/32)     - 2*floor(settle/64))}
vsettle4 settle4 dvss {dvdd*(floor(settle/16)     - 2*floor(settle/32))}
vsettle3 settle3 dvss {dvdd*(floor(settle/8)      - 2*floor(settle/16))}
vsettle2 settle2 dvss {dvdd*(floor(settle/4)      - 2*floor(settle/8))}
vsettle1 settle1 dvss {dvdd*(floor(settle/2)      - 2*floor(settle/4))}
vsettle0 settle0 dvss {dvdd*(floor(settle)        - 2*floor(settle/2))}
vready7  ready7  dvss {dvdd*(floor(ready_cnt/128) - 2*floor(ready_cnt/256))}
vready6  ready6  dvss {dvdd*(floor(ready_cnt/64)  - 2*floor(ready_cnt/128))}
vready5  ready5  dvss {dvdd*(floor(ready_cnt/32)  - 2*floor(ready_cnt/64))}
vready4  ready4  dvss {dvdd*(floor(ready_cnt/16)  - 2*floor(ready_cnt/32))}
vready3  ready3  dvss {dvdd*(floor(ready_cnt/8)   - 2*floor(ready_cnt/16))}
vready2  ready2  dvss {dvdd*(floor(ready_cnt/4)   - 2*floor(ready_cnt/8))}
vready1  ready1  dvss {dvdd*(floor(ready_cnt/2)   - 2*floor(ready_cnt/4))}
vready0  ready0  dvss {dvdd*(floor(ready_cnt)     - 2*floor(ready_cnt/2))}
acounts [settle7 settle6 settle5 settle4 settle3 settle2 settle1 settle0
+        ready7 ready6 ready5 ready4 ready3 ready2 ready1 ready0]
+       [settle7_d settle6_d settle5_d settle4_d settle3_d settle2_d settle1_d settle0_d
+        ready7_d ready6_d ready5_d ready4_d ready3_d ready2_d ready1_d ready0_d] haylet_pin_in

* Sequencer
.model haylet_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/haylet_seq.vvp"]
aseq [clk_d rst_n_d pd_d bias_ok_dd sel_5k_d
+     settle7_d settle6_d settle5_d settle4_d settle3_d settle2_d settle1_d settle0_d
+     ready7_d ready6_d ready5_d ready4_d ready3_d ready2_d ready1_d ready0_d]
+    [bias_en_d clamp_d ready_d mode_5k_d] haylet_seq_vvp

* Outputs back to dvdd levels. The 200 ps edges stand for the
* sequencer's own flip-flops, and the buf_2 behind each one sets the
* edge that the pdn sees.
.model haylet_pin_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=200p t_fall=200p
aouts [bias_en_d clamp_d ready_d mode_5k_d] [bias_en_q clamp_q ready_q mode_5k_q] haylet_pin_out

xbuf_en    bias_en_q dvss dvss dvdd dvdd bias_en_b sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_q   dvss dvss dvdd dvdd clamp_b   sky130_fd_sc_hd__buf_2
xbuf_ready ready_q   dvss dvss dvdd dvdd ready     sky130_fd_sc_hd__buf_2
xbuf_mode  mode_5k_q dvss dvss dvdd dvdd mode_5k   sky130_fd_sc_hd__buf_2

.ends

* ------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------

.subckt haylet_macro avdd avss dvdd dvss vcm inp inn outp outn clk rst_n pd sel_5k ready
+ settle=16 ready_cnt=160

xfilter avdd avss dvdd dvss vcm inp inn outp outn bias_en_b clamp_b bias_ok_d mode_5k haylet_filter
xlogic  dvdd dvss clk rst_n pd sel_5k bias_ok_d bias_en_b clamp_b ready mode_5k haylet_logic
+ settle={settle} ready_cnt={ready_cnt}

.ends
