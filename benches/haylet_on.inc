* ------------------------------------------------------------------
* haylet_on.inc  Filter held awake by static logic levels
* ------------------------------------------------------------------
* Used by the small-signal and distortion benches, which need no
* sequencer. bias_en and clamp reach the filter through kit buffers on
* dvdd, as they do from the sequencer.

.subckt haylet_on avdd avss dvdd dvss vcm inp inn outp outn sel=0
xfilter avdd avss dvdd dvss vcm inp inn outp outn bias_en clamp bias_ok_d mode_5k haylet_filter

* control levels
xbuf_en    dvdd dvss dvss dvdd dvdd bias_en sky130_fd_sc_hd__buf_2
xbuf_clamp dvss dvss dvss dvdd dvdd clamp   sky130_fd_sc_hd__buf_2

* mode, high for 5 kHz
vsel       sel     dvss {sel*dvdd}
xbuf_mode  sel     dvss dvss dvdd dvdd mode_5k sky130_fd_sc_hd__buf_2

* sequencer input, one flip-flop D pin
cbias_ok_d bias_ok_d dvss 2f
.ends haylet_on
