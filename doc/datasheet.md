# Haylet datasheet

Fully differential second-order Butterworth low-pass filter, 10 kHz with a 5 kHz low-power mode, for SKY130 at 1.8 V

## 1 Description

Haylet is a hard macro that filters audio ahead of the ADC of a hearing-aid and wearable chip. It is an active-RC Tow-Thomas biquad of two integrators with 0 dB passband gain and a -3 dB frequency near 9.4 kHz at the typical corner, inside a window of 7.0 to 13.0 kHz at every corner. It runs from an analog supply of 1.62 to 1.98 V between 0 and 70 C at the corners of section 3; section 8 gives the supply rules. A power-down pin stops all analog current, and a sequencer on its own logic supply brings the filter back from power-down and raises ready once the outputs are valid. A low-power mode, selected by the pin sel_5k, halves the corner to 5 kHz and the analog current with it (section 6).

Integrator A is lossy and carries the input resistor R1, the damping resistor RQ and the feedback resistor R3. Integrator B is lossless and carries R2. The inverting stage of the single-ended circuit is replaced by crossing the differential wires from B back to A, and the outputs are those of B.

```
                R1                              R2
 inp/inn ----/\/\----+----------+     +-------/\/\------+----------+
                     | C, RQ    |     |                 |    C     |
                     +--|OTA A|-+-----+ va_p/va_n       +--|OTA B|-+---- outp/outn
                     |                                             |
                     +---/\/\---- R3, wires crossed <--------------+
 haylet_bias --ibias_a, ibias_b--> OTA A, OTA B
 haylet_pdn  --pd_a, reset switches--> both integrators
 haylet_seq (dvdd): clk, rst_n, pd, sel_5k, bias_ok_d --> bias_en, clamp, ready, mode_5k
```

The passives are listed below. Each unit is a separate instance, and the values at tt follow from the unit values that the passives bench gives in the CI run of section 4 (83.79 kohm and 0.999 pF, schematic).

| Element | Units | Unit | Value at tt |
|---|---|---|---|
| R1, R2, R3 | 10 each | high-sheet poly, 1.41 by 362.6 um | 838 kohm |
| RQ | 7 | high-sheet poly, 1.41 by 362.6 um | 587 kohm |
| C, each integrator and side | 20 | MIM, 22.2 um square | 20.0 pF |
| C added in the 5 kHz mode, each integrator and side | 20 | MIM, 22.2 um square | 20.0 pF |

The bias is a weak-inversion beta multiplier whose resistor is the same high-sheet poly as the filter. The OTA input pairs run in weak inversion, so their gm follows 1/R, and the Miller capacitors are the same MIM as the integrators. The OTA bandwidth then follows 1/(R C) as the filter pole does, and the ratio of bandwidth to f0, which sets how far finite gain-bandwidth raises Q, holds over process and temperature.

## 2 Pins

The macro pins are listed below. The analog pins sit on avdd and the logic pins on dvdd.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| avdd, avss | supply | | Analog supply and ground |
| dvdd, dvss | supply | | Logic supply and ground of the sequencer |
| inp, inn | input | avdd | Differential input, common mode at vcm, driven through 1 kohm |
| outp, outn | output | avdd | Differential output, 5 pF load each |
| vcm | input | avdd | Common-mode reference of 0.9 V |
| clk | input | dvdd | 1 MHz clock |
| rst_n | input | dvdd | Logic reset, active low, asynchronous. Hold rst_n low or pd high from power-up until dvdd is within its range and clk runs, since the sequencer has no power-on reset of its own (section 8) |
| pd | input | dvdd | Power-down, active high, asynchronous |
| sel_5k | input | dvdd | High selects the 5 kHz corner at half the current. It may change at any time, and each change costs a new settling with ready low, except in the cases of section 12 in which a change into the 5 kHz mode does not end |
| settle_count[7:0] | input | dvdd | Cycles from bias_ok to the clamp's release, static |
| ready_count[7:0] | input | dvdd | Cycles from the clamp's release to ready, static |
| ready | output | dvdd | High once both outputs are valid |

## 3 Operating conditions

The figures of section 4 hold under the conditions below. The five corners that every row runs combine them as the second table shows.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd | 1.62 | 1.80 | 1.98 | V |
| dvdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| vcm | | 0.90 | | V |
| clk | | 1.0 | | MHz |
| Source resistance, each input | | 1 | | kohm |
| Load, each output | | 5 | | pF |
| Output swing, differential | | | 1.0 | Vpp |

| Corner | Process | avdd | dvdd | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 1.62 V | 0 C | high |
| ss_hot | ss | 1.62 V | 1.62 V | 70 C | high |
| ff_cold | ff | 1.98 V | 1.98 V | 0 C | low |
| ff_hot | ff | 1.98 V | 1.62 V | 70 C | low |

## 4 Electrical characteristics

Every figure comes from `signoff run` on signoff/haylet.toml (the whole filter), signoff/integ_a.toml (integrator A alone) or signoff/integ_b.toml (integrator B alone). The source column says whether a figure comes from the schematic, from the extracted core (both integrators extracted from their layouts, capacitance only, with the bias, the power-down network and the buffer as schematic; in the integrators' own configurations, that integrator alone), from the Verilog-A model, or from the sequencer's RTL and routed netlist. Rows marked stretch are printed and gate nothing. Rows named 5 kHz mode run with sel_5k high.

<!-- characteristics: begin -->
The table below is copied by scripts/results_table.py from the tables of the clean-clone CI run of commit ebff448 on 2026-12-25 (`signoff run` on the three configurations; CI took 22 min 10 s wall and 152 min 15 s CPU). Each row gives the limit, the worst value over every corner and sample that the row runs, where that value falls, and the source of the figure.

| Row | Limit | Worst | Unit | Corner or sample | Source | Status |
|---|---|---|---|---|---|---|
| Passband gain at 1 kHz, whole circuit with sequencer, typical corner | at least -0.5, at most 0.5 | -0.013086 | dB | tt | extracted core | met on the schematic |
| Passband gain at 1 kHz, whole circuit with sequencer | at least -0.5, at most 0.5 | -0.015596 | dB | ff_hot | extracted core | met on the schematic |
| -3 dB frequency | at least 7, at most 13 | 7.2483 | kHz | ss_hot | extracted core | met on the schematic |
| THD at 1 kHz, 1.0 Vpp differential output | at most -70 | -123.77 | dB | ss_hot | extracted core | met on the schematic |
| Differential output noise, 20 Hz to 10 kHz, from .noise | at most 100 | 42.486 | uVrms | ss_hot | extracted core | met on the schematic |
| Rejection from avdd to differential output at 10 kHz, worst mismatch sample | at least 46 | 68.335 | dB | ss_cold sample 3 | extracted core | met on the schematic |
| Active analog supply current | at most 130 | 82.015 | uA | tt | extracted core | met on the schematic |
| Power-down analog supply current | at most 200 | 2.0779 | nA | ff_hot | extracted core | met on the schematic |
| Wake-up from power-down release to ready with outputs within 10 mV | at most 300 | 196.5 | us | ss_cold | extracted core | met on the schematic |
| Passband peaking | at most 0.3 | 8.0944e-05 | dB | ss_cold | extracted core | met on the schematic (stretch) |
| Rejection from avdd to differential output at 10 kHz, worst mismatch sample | at least 60 | 68.335 | dB | ss_cold sample 3 | extracted core | met on the schematic (stretch) |
| Untrimmed differential output offset, sigma over mismatch | no limit | 4.3585 | mV | tt, sigma of 8 samples | extracted core | measured on the schematic (stretch) |
| Differential-mode loop phase margin, worst OTA in its integrator | at least 45 | 66.55 | deg | ff_hot | extracted core | met on the schematic |
| Common-mode feedback loop phase margin, worst OTA in its integrator | at least 45 | 77.51 | deg | ff_hot | extracted core | met on the schematic |
| Bias start-up to within 5% of final current | at most 50 | 4.7017 | us | ss_cold | schematic | met on the schematic |
| Verilog-A model against transistors, -3 dB frequency error | at most 3 | 0.23461 | % | ss_cold | model and extracted core | met on the schematic |
| Sequencer self-checking bench, failed checks | at most 0 | 0 |  | tt | sequencer RTL in Icarus | met |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | 0 |  | tt | sequencer RTL in Icarus | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 993.95 | ns | tt | sequencer routed by OpenROAD on sky130hd | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1042 | ns | tt | sequencer routed by OpenROAD on sky130hd | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | sequencer routed by OpenROAD on sky130hd | met |
| ready after both outputs are within 10 mV, default counts | at least 0 | 28.596 | us | ss_hot | extracted core | met on the schematic |
| ready after both outputs are within 10 mV, counts at 0 and 255 | at least 0 | 18.596 | us | ss_hot ready_count=0 settle_count=0 | extracted core | met on the schematic |
| Wake-up with counts at 0 and 255 | at most 300 | 262.5 | us | ss_cold ready_count=0 settle_count=255 | extracted core | met on the schematic |
| bias_ok_d with avdd at 0 V and dvdd up | at least -0.1, at most 0.1 | -6.8241e-06 | V | tt | schematic | met on the schematic |
| pd_a below avdd with dvdd at 0 V | at least -0.1, at most 0.1 | 3e-06 | V | ff_cold | schematic | met on the schematic |
| Clamp gate drive below avdd with dvdd at 0 V | at least -0.1, at most 0.1 | 1e-06 | V | tt | schematic | met on the schematic |
| Untrimmed differential output offset, sigma over mismatch | no limit | 4.3585 | mV | tt, sigma of 8 samples | extracted core | measured on the schematic (stretch) |
| OTA DC gain in its block bench (target 66 dB) | no limit | 73.699 | dB | tt | schematic | measured on the schematic (stretch) |
| OTA unity-gain frequency in the filter over f0 (target 250) | no limit | 264.4 |  | tt | extracted core | measured on the schematic (stretch) |
| CMFB loop unity-gain frequency (target 300 kHz) | no limit | 575.8 | kHz | tt | extracted core | measured on the schematic (stretch) |
| Clamp switch on-resistance at 0.9 V | no limit | 0.076757 | kohm | tt | schematic | measured on the schematic (stretch) |
| THD change at tenfold tighter reltol and half the step | at most 1 | 0.0099471 | dB | tt | extracted core | met on the schematic |
| Poly resistor noise in .noise over 4kTR | at least 0.95, at most 1.05 | 1 |  | tt | extracted core | met on the schematic |
| One unit of high-sheet poly, 1.41 um by the unit length | no limit | 83.787 | kohm | tt | schematic | measured (stretch) |
| One MIM unit, 22.2 um square | no limit | 0.99904 | pF | tt | schematic | measured (stretch) |
| ready falls 0.5 us before an output leaves 10 mV, avdd falling to 0 V in 100 us | at least 0.5 | 3.5082 | us | ff_cold fall_us=100 | extracted core | met on the schematic |
| ready falls before an output leaves 10 mV, avdd falling to 0 V in 1 us | at least 0 | -0.45851 | us | ff_cold fall_us=1 | extracted core | missed on the schematic |
| Worst clamped node from vcm within 5 us of the clamp closing, avdd falling in 100 us | at most 5 | 3.6671 | mV | ss_cold fall_us=100 | extracted core | met on the schematic |
| Worst clamped node from vcm within 5 us of the clamp closing, avdd falling in 1 us | at most 5 | 713.56 | mV | ss_hot fall_us=1 | extracted core | missed on the schematic |
| Worst clamped node from vcm over the last 5 us before the clamp opens | at most 5 | 2.9799 | mV | ff_hot | extracted core | met on the schematic |
| Worst clamped node from vcm before the clamp opens, counts at 0 and 255 | at most 5 | 0.80927 | mV | ss_cold ready_count=0 settle_count=0 | extracted core | met on the schematic |
| Current drawn from vcm at 0.9 V with avdd at 0 V, held and released | at most 200 | 1.0653 | nA | ff_hot | extracted core | met on the schematic |
| avdd at which bias_ok rises, 1 ms and 10 ms ramps | at least 1.3, at most 1.62 | 1.5386 | V | ss_cold ramp_ms=1 | schematic | met on the schematic |
| avdd at which bias_ok rises, 1 ms ramp, 8 mismatch samples | at least 1.3, at most 1.62 | 1.5823 | V | ss_cold ramp_ms=1 sample 6 | schematic | met on the schematic |
| avdd at which bias_ok falls, 1 ms and 10 ms ramps | at least 1.3, at most 1.62 | 1.4202 | V | ff_cold ramp_ms=1 | schematic | met on the schematic |
| Bias start-up to within 5% of final current, 8 mismatch samples | at most 50 | 4.8155 | us | ss_cold sample 2 | schematic | met on the schematic |
| bias_ok rises after the current is within 5% of final, 8 mismatch samples | at least 0 | 0.4064 | us | ss_cold sample 8 | schematic | met on the schematic |
| ready falls 0.5 us before an output leaves 10 mV, change into the 5 kHz mode | at least 0.5 | 1.0427 | us | ff_cold to_5k=1 | extracted core | met on the schematic |
| Change into the 5 kHz mode to ready with outputs within 10 mV | at most 600 | 372.5 | us | tt to_5k=1 | extracted core | met on the schematic |
| ready after both outputs are within 10 mV, change into the 5 kHz mode | at least 0 | 57.449 | us | ss_hot to_5k=1 | extracted core | met on the schematic |
| ready falls 0.5 us before an output leaves 10 mV, change into the 10 kHz mode | at least 0.5 | 1.043 | us | ff_cold to_5k=0 | extracted core | met on the schematic |
| Change into the 10 kHz mode to ready with outputs within 10 mV | at most 300 | 188.5 | us | tt to_5k=0 | extracted core | met on the schematic |
| ready after both outputs are within 10 mV, change into the 10 kHz mode | at least 0 | 28.596 | us | ss_hot to_5k=0 | extracted core | met on the schematic |
| Lowest bias_ok after mode_5k rises, change into the 5 kHz mode | no limit | 1.797 | V | tt to_5k=1 | extracted core | measured on the schematic (stretch) |
| THD at 1 kHz and 1.0 Vpp differential on the Verilog-A model | no limit | -129.49 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| THD at 1 kHz and 1.0 Vpp differential on transistors, in the model bench | no limit | -132.87 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| THD of the Verilog-A model less that of the transistors | no limit | 3.38 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| Rejection from avdd to differential output at 10 kHz, Verilog-A model, fixed mismatch sample | no limit | 76.036 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| Rejection from avdd to differential output at 10 kHz, transistors, fixed mismatch sample | no limit | 84.112 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| Bandwidth from vcm to the output common mode, model OTA with its fitted gm_cm | no limit | 1058.6 | kHz | tt | model and extracted core | measured on the schematic (stretch) |
| Bandwidth from vcm to the output common mode, transistor OTA | no limit | 1058.6 | kHz | tt | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: passband gain at 1 kHz, whole circuit with sequencer | at least -0.5, at most 0.5 | -0.040003 | dB | ss_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: -3 dB frequency | at least 3.5, at most 6.5 | 3.6063 | kHz | ss_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: THD at 1 kHz, 1.0 Vpp differential output | at most -70 | -122.39 | dB | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: differential output noise, 20 Hz to 10 kHz, from .noise | at most 100 | 36.653 | uVrms | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: rejection from avdd to differential output at 10 kHz, worst mismatch sample | at least 46 | 63.668 | dB | ss_cold sel_5k=1 sample 3 | extracted core | met on the schematic |
| 5 kHz mode: active analog supply current | at most 65 | 42.16 | uA | tt sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: power-down analog supply current with the mode held high | at most 200 | 2.0799 | nA | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: wake-up from power-down release to ready with outputs within 10 mV | at most 600 | 384.5 | us | ss_cold sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: ready after both outputs are within 10 mV, default counts | at least 0 | 57.494 | us | ss_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: ready after both outputs are within 10 mV, counts at 0 and 255 | at least 0 | 36.096 | us | ss_hot ready_count=0 sel_5k=1 settle_count=255 | extracted core | met on the schematic |
| 5 kHz mode: wake-up with counts at 0 and 255 | at most 600 | 516.5 | us | ss_cold ready_count=0 sel_5k=1 settle_count=255 | extracted core | met on the schematic |
| 5 kHz mode: worst clamped node from vcm over the last 5 us before the clamp opens | at most 5 | 1.6658 | mV | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: worst clamped node from vcm before the clamp opens, counts at 0 and 255 | at most 5 | 1.0469 | mV | ss_cold ready_count=0 sel_5k=1 settle_count=0 | extracted core | met on the schematic |
| 5 kHz mode: differential-mode loop phase margin, worst OTA in its integrator | at least 45 | 69.06 | deg | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: common-mode feedback loop phase margin, worst OTA in its integrator | at least 45 | 76.32 | deg | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: bias start-up to within 5% of final current | at most 50 | 7.1836 | us | ss_cold sel_5k=1 | schematic | met on the schematic |
| 5 kHz mode: bias_ok rises after the current is within 5% of final, 8 mismatch samples | at least 0 | 0.81184 | us | ss_cold sel_5k=1 sample 8 | schematic | met on the schematic |
| 5 kHz mode: avdd at which bias_ok rises, 1 ms ramp | at least 1.3, at most 1.62 | 1.5341 | V | ss_cold ramp_ms=1 sel_5k=1 | schematic | met on the schematic |
| 5 kHz mode: avdd at which bias_ok rises, 1 ms ramp, 8 mismatch samples | at least 1.3, at most 1.62 | 1.5927 | V | ss_cold ramp_ms=1 sel_5k=1 sample 6 | schematic | met on the schematic |
| 5 kHz mode: avdd at which bias_ok falls, 1 ms ramp | at least 1.3, at most 1.62 | 1.3985 | V | ff_hot ramp_ms=1 sel_5k=1 | schematic | met on the schematic |
| 5 kHz mode: ready falls 0.5 us before an output leaves 10 mV, avdd falling to 0 V in 100 us | at least 0.5 | 3.1306 | us | ff_cold fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: worst clamped node from vcm within 5 us of the clamp closing, avdd falling in 100 us | at most 5 | 3.3744 | mV | ss_cold fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| Brown-out to 1.0 V: ready falls 0.5 us before an output leaves 10 mV | at least 0.5 | 3.2242 | us | ss_cold brown=1 fall_us=100 | extracted core | met on the schematic |
| Brown-out to 1.0 V: avdd back at 1.62 V to ready with outputs within 10 mV | at most 300 | 176.5 | us | ss_cold brown=1 fall_us=100 | extracted core | met on the schematic |
| Brown-out to 1.0 V: ready after both outputs are within 10 mV | at least 0 | 27.796 | us | ss_hot brown=1 fall_us=100 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, ready falls 0.5 us before an output leaves 10 mV | at least 0.5 | 3.1006 | us | ff_cold brown=1 fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, avdd back at 1.62 V to ready with outputs within 10 mV | at most 600 | 368.26 | us | ff_hot brown=1 fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, ready after both outputs are within 10 mV | at least 0 | 53.112 | us | ss_hot brown=1 fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, lowest bias_ok after mode_5k returns | no limit | 1.6176 | V | tt brown=1 fall_us=100 sel_5k=1 | extracted core | measured on the schematic (stretch) |
| m5 with dvdd at 0 V, from both states of the mode latch | at least -0.1, at most 0.1 | 3.0526e-06 | V | ff_cold | schematic | met on the schematic |
| 5 kHz mode: Verilog-A model against transistors, -3 dB frequency error | at most 3 | 0.41199 | % | ff_cold sel_5k=1 | model and extracted core | met on the schematic |
| 5 kHz mode: THD at 1 kHz and 1.0 Vpp differential on the Verilog-A model | no limit | -121.87 | dB | tt sel_5k=1 | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: THD at 1 kHz and 1.0 Vpp differential on transistors, in the model bench | no limit | -129.21 | dB | tt sel_5k=1 | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: rejection from avdd at 10 kHz, Verilog-A model, fixed mismatch sample | no limit | 70.887 | dB | tt sel_5k=1 | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: rejection from avdd at 10 kHz, transistors, fixed mismatch sample | no limit | 81.242 | dB | tt sel_5k=1 | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: bandwidth from vcm to the output common mode, model OTA | no limit | 644.17 | kHz | tt sel_5k=1 | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: bandwidth from vcm to the output common mode, transistor OTA | no limit | 644.18 | kHz | tt sel_5k=1 | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: passband peaking | at most 0.3 | 2.9796e-09 | dB | ss_hot sel_5k=1 | extracted core | met on the schematic (stretch) |
| 5 kHz mode: untrimmed differential output offset, sigma over mismatch | no limit | 5.0061 | mV | tt sel_5k=1, sigma of 8 samples | extracted core | measured on the schematic (stretch) |
| Integrator A characteristic frequency, DC gain times pole frequency | at least 7, at most 13 | 7.1426 | kHz | ss_hot | extracted core | met |
| Integrator B unity-gain frequency | at least 7, at most 13 | 7.2386 | kHz | ss_hot | extracted core | met |
<!-- characteristics: end -->

signoff calls a row of the filter's configuration met on the schematic whenever any block in its run is schematic, even where both integrators are extracted. A row with no limit gives its value at tt, or the statistic that it names. The sequencer's rows run once, in the slot of tt, and section 9 gives the Liberty corner of each slack. The model's agreement at every corner is in section 10.

The figures of the two modes in the same run are listed below, each the worst over the five corners, against the limits of each mode.

| Figure | 10 kHz mode, worst | 5 kHz mode, worst | 5 kHz row |
|---|---|---|---|
| -3 dB frequency | 7.248 to 12.57 kHz | 3.606 to 6.257 kHz | 3.5 to 6.5 kHz |
| THD, 1 kHz, 1.0 Vpp | -123.8 dB | -122.4 dB | -70 dB or less |
| Noise, 20 Hz to 10 kHz | 42.5 uVrms | 36.7 uVrms | 100 uVrms or less |
| avdd rejection at 10 kHz, worst of 8 samples | 68.3 dB | 63.7 dB | 46 dB or more |
| Active current at tt | 82.02 uA | 42.16 uA | 65 uA or less |
| Power-down current | 2.08 nA | 2.08 nA, sel_5k high | 200 nA or less |
| Wake-up, default counts | 196.5 us | 384.5 us | 600 us or less |
| Wake-up, counts at 0 and 255 | 262.5 us | 516.5 us | 600 us or less |
| Differential and common-mode phase margin | 66.5 and 77.5 deg | 69.1 and 76.3 deg | 45 deg or more |
| Bias start-up | 4.70 us | 7.18 us | 50 us or less |
| bias_ok on a slow ramp, rise and fall | 1.469 to 1.539 V and 1.420 to 1.488 V, 1 and 10 ms | 1.452 to 1.534 V and 1.398 to 1.475 V, 1 ms | 1.30 to 1.62 V |
| Clamped nodes after avdd falls in 100 us | 3.67 mV | 3.37 mV | 5 mV or less |
| ready ahead of the outputs, avdd falling in 100 us | 3.51 us | 3.13 us | 0.5 us or more |
| Mode change to ready with settled outputs | 188.5 us, into the mode | 372.5 us, into the mode | 600 us or less (300 us into the 10 kHz mode) |
| ready ahead of the outputs at a mode change | 1.043 us, into the mode | 1.043 us, into the mode | 0.5 us or more, both directions |
| Brown-out to 1.0 V: ready ahead of the outputs | 3.22 us | 3.10 us | 0.5 us or more |
| Brown-out to 1.0 V: avdd back at 1.62 V to ready with settled outputs | 176.5 us | 368.3 us | 600 us or less (300 us in the 10 kHz mode) |
| Brown-out to 1.0 V: ready after both outputs settle | 27.8 us | 53.1 us | 0 or more |

## 5 Typical performance curves

The curves below are drawn by scripts/plot_datasheet.py (`make plots`) from `signoff sim` runs of the project's own benches. Each figure names its source, its corners and the commit of the run in a note under the plot.

The magnitude response at the five corners in both modes comes from the ac bench on the extracted core, in the run of commit ebff448, whose circuit is that of the CI run of section 4. The -3 dB frequency is 9.42 kHz at tt and 7.25 (ss_hot) to 12.57 kHz (ff_cold) over the corners in the 10 kHz mode, and 4.69 kHz at tt and 3.61 (ss_hot) to 6.26 kHz (ff_cold) in the 5 kHz mode.

![Differential magnitude response at the five corners in both modes](plot_magnitude.png)

The differential output noise density in the 10 kHz mode comes from the noise bench on the extracted core, in the same run of commit ebff448. At 1 kHz it is 427 nV/sqrt(Hz) at tt and 377 (ff_cold) to 490 nV/sqrt(Hz) (ss_hot) over the corners; integrated from 20 Hz to 10 kHz it is 39.3 uVrms at tt and 42.5 uVrms at ss_hot, the worst corner.

![Differential output noise density at the five corners](plot_noise.png)

The wake-up waveform at tt with the default counts comes from the wakeup bench on the extracted core with the sequencer in the loop, in the run of commit ebff448. With the input held at 0.5 V differential, the clamp opens 35.5 us after pd falls, both outputs are within 10 mV of their final value at 136.6 us, and ready rises at 195.5 us.

![Wake-up at tt with the default counts](plot_wakeup.png)

## 6 5 kHz mode

The pin sel_5k, on dvdd, selects the 5 kHz mode when high. It is a static configuration input that may change at any time; each change costs a new settling with ready low, and the figures of section 4 hold for each mode once ready is high. Section 12 lists the cases, outside the corners of section 3, in which a change into the 5 kHz mode does not end.

In the mode each integrator switches a second set of 20 capacitor units a side across its OTA, so both integrating capacitors double and f0 halves while Q and the passband gain hold. Every resistor string of the bias doubles too, which halves every OTA current. The OTA input pairs run in weak inversion, so the OTA bandwidth halves with f0 and the ratio of the two, which sets how far finite bandwidth raises Q, holds. The Miller zero resistor of each OTA doubles as well, so the zero follows the second stage's gm as its current halves. The switches are listed below.

| Switch | Devices | On in | Duty |
|---|---|---|---|
| S1, a side of each integrator | Transmission gate, 24 um NMOS and PMOS, LVT | 5 kHz mode | Joins the added capacitor set to the virtual ground |
| S2, a side of each integrator | Transmission gate, 1 um NMOS and PMOS, LVT | 10 kHz mode | Holds the added set's plates together, so it holds no charge |
| Zero resistor switch, a side of each OTA | Transmission gate, 6 um NMOS and 48 um PMOS, LVT | 10 kHz mode | Shorts the second unit of the Miller zero resistor |
| Bias string switches | NMOS, one per string and one more for the level string's lower unit | 10 kHz mode | Short the added resistor units of the bias |

The sequencer synchronises sel_5k and loads it into mode_5k only while the clamp is closed. A change seen while ready is high, or in the settle count, takes the order of section 7: ready falls on the clock edge that sees the change, the clamp closes on the next edge, and mode_5k follows on the edge after, in the bias wait. The bias settles at its new current, bias_ok is seen again, and the settle and ready counts run afresh. In the 5 kHz mode both counts advance every second clock, so the programmed counts mean twice the time and every saturation limit holds: the wake-up limit is 600 us in the mode against 300 us. After a loss of bias_ok in the mode the sequencer holds mode_5k low while the clamp holds, so both OTAs return to their 10 kHz currents. In power-down mode_5k is gated by bias_en before its level shifter, so power-down draws the same current in both modes.

The waveforms below show one change in each direction at tt, from the mode_change bench on the extracted core with the sequencer in the loop, in the run of commit ebff448, with the input held at 0.5 V differential so that the output moves when the clamp closes. Times are counted from the step of sel_5k.

| Event | Into the 5 kHz mode | Into the 10 kHz mode |
|---|---|---|
| ready falls | 2.50 us | 2.50 us |
| An output leaves 10 mV of its value | 3.57 us | 3.57 us |
| Both outputs within 10 mV of final | 254.7 us | 129.6 us |
| ready rises | 372.5 us | 188.5 us |

ready falls 1.07 us before an output moves in both directions, since the clamp closes one clock edge after ready falls. ready then rises 117.8 us after the outputs settle in the 5 kHz mode and 58.9 us after in the 10 kHz mode, as the settle and ready counts advance every second clock in the 5 kHz mode. The six mode_change rows of section 4 hold ready's lead, the change time (600 us into the 5 kHz mode, 300 us into the 10 kHz mode) and ready's lag behind the settled outputs at every corner.

![A mode change in each direction at tt](plot_mode_change.png)

## 7 Wake-up timing and programmed counts

The sequencer holds the filter off while pd is high or rst_n is low. This hold acts without the clock: it clears bias_en and ready, closes the clamp and resets every count. Once the hold has passed a two-flop synchroniser, the sequencer raises bias_en, waits for bias_ok through a second synchroniser, counts settle_count cycles with the clamp closed, opens the clamp, counts ready_count cycles and raises ready. The events at the default counts with a 1 MHz clock are listed below.

| Event | Rule | At tt |
|---|---|---|
| bias_en rises | 3 clock edges after the hold is released | 2 to 3 us, from the rule |
| Clamp opens | the saturated settle_count plus 4 clock edges after bias_ok rises | 35.5 us |
| Outputs within 10 mV of final | set by f0 and Q | 136.6 us |
| ready rises | ready_count cycles after the clamp opens | 195.5 us |

The times at tt come from the wakeup bench on the extracted core with the sequencer in the loop (the run of commit ebff448 drawn in section 5), with the input held at 0.5 V differential so that the output travels to full scale. The worst wake-up over the corners is in section 4.

Both counts saturate to a legal range so that ready never rises before the outputs settle and the wake-up stays within 300 us. ready_count is saturated first and settle_count then takes what is left of 250 cycles, as the table below gives.

| Count | Default, as the benches drive it | Saturated range |
|---|---|---|
| ready_count | 160 | 150 to 226 |
| settle_count | 16, which saturates to 24 | 24 to 250 minus the saturated ready_count |

The clamp is held for at least 24 cycles after bias_ok because the OTAs dip as their bias starts and need about 18 us at ss_cold to bring the clamped nodes back to vcm (Haylet design failures, section 8.9). The saturation keeps the sum of both counts within 250 cycles, so the longest wake-up at the counts' extremes is the same as with a floor of 16.

The filter leaves operation in one order whatever the cause: ready falls first, the clamp closes at least one clock cycle later, and the mode moves only once the clamp is closed. Every way out of the settle count or the active state passes a state LEAVE for one clock. The order of each cause is listed below, with clock edges counted from the one that sees the cause.

| Cause | ready | Clamp | Mode |
|---|---|---|---|
| Lasting change of sel_5k, after its two-flop synchroniser | Falls on the edge that sees the change | Closes on the next edge | Follows sel_5k on the edge after |
| Fall of bias_ok | Falls at once, without the clock | Closes on the second edge after the synchronised fall | Held in the 10 kHz mode from the edge after the clamp closes until bias_ok is seen again |
| pd high or rst_n low | Falls at once | Closes at once | 10 kHz mode at once |

A fall of bias_ok shorter than a clock cycle takes the same path as a lasting one: the fall sets a flip-flop that gates the bias synchroniser's input until the sequence is back in its bias wait, and the clamp can't open while it is set. bias_en stays high through a loss. Once bias_ok is seen again the sequencer gives the mode one clock to follow sel_5k and starts the settle count afresh, in both modes.

## 8 Power-up and supply rules

avdd and dvdd may come up in either order and may each lie anywhere in 1.62 to 1.98 V at the corners of section 3. With fs transistors, which no corner runs, bias_ok's rise level can lie above 1.62 V, so at an avdd of 1.62 V the filter can fail to wake and a change into the 5 kHz mode can fail to end (section 12). Hold rst_n low or pd high from power-up until dvdd is within its range and clk runs. The sequencer has no power-on reset of its own, and without that hold it can start in a state that never raises bias_en: bias_en is set only on the step out of the off state, and the bias wait waits for bias_ok, which can't rise while the bias is off, so the filter stays clamped with ready low until pd or rst_n is pulsed. With dvdd at 0 V the level shifters settle in the power-down state, and the filter drew 2.1 nA at most from avdd in the no_dvdd case of the crossings run (crossings/results.md, extracted core). With avdd at 0 V, bias_ok_d stays low, so ready never rises. vcm may stay at 0.9 V while avdd is at 0 V, and the filter then draws 1.07 nA at most from it (row vcm_with_avdd_off in section 4).

bias_ok requires avdd above a level with 45 to 70 mV of hysteresis (bias_level bench at the five corners, schematic, in the runs that the README names). On 1 ms and 10 ms ramps it rises at 1.54 V at most (1.58 V over eight mismatch samples, 1.59 V in the 5 kHz mode) and falls at 1.42 V at least (1.40 V in the 5 kHz mode), in the clean-clone CI run of commit ebff448, so on a slow ramp ready can rise before avdd reaches 1.62 V. The filter works there, but the figures of section 4 hold only from 1.62 V.

When avdd falls to 0 V over 100 us, ready falls at least 3.51 us (10 kHz mode) and 3.13 us (5 kHz mode) before either output leaves 10 mV of its value, against the 0.5 us of rows avdd_loss_ready_slow and avdd_loss_ready_slow_5k, and the clamp then closes. In a brown-out, avdd falls from its corner value to 1.0 V over 100 us, stays there 50 us and returns over 100 us. ready falls at least 3.22 and 3.10 us ahead of the outputs in the two modes, and once avdd is back at 1.62 V the filter wakes again and raises ready with both outputs within 10 mV in 176.5 us at most in the 10 kHz mode and 368.3 us in the 5 kHz mode, within the mode's wake-up limits of 300 and 600 us. These figures are the worst over the five corners in the clean-clone CI run of commit ebff448, on the extracted core. When avdd falls in 1 us, an output moves within 30 ns while avdd is still above 1.57 V (third recorded attempt in signoff/attempts/), before any level check can see the loss, so ready then falls after the outputs have moved. Section 12 gives those figures.

## 9 Sequencer timing

The sequencer is synthesised and routed by OpenROAD-flow-scripts on the kit's sky130hd cells at 1 MHz (flow/haylet_seq, bench seq_flow). The routed design is timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, each in its own session, with a 5% derate on cell and wire delays. The fast Liberty stops at 1.95 V, short of the 1.98 V that dvdd may reach. pd, rst_n, bias_ok and sel_5k are asynchronous and reach reset pins and two-flop synchronisers, and the counts are static, so every path from these inputs is false. The figures of the clean-clone CI run of commit ebff448 are listed below.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 993.95 ns | 997.86 ns |
| Worst hold slack | 0.538 ns | 0.104 ns |
| Routing violations | 0 | 0 |
| Logic cells, without taps and fillers | 239 | 239 |

The self-checking testbench (benches/seq/haylet_seq_tb.sv) runs the RTL in Icarus around a behavioural model of the bias and the outputs, and checks every output on every clock edge against a cycle model of the sequence. It runs in both modes and covers reset, pd and rst_n with the clock stopped, pd toggled during both counts, bias_ok lost and glitched in each state and on the edges around the clamp's release, a late and an absent avdd, the counts at 0, 255 and each saturation edge, and changes of sel_5k in every state, shorter than a clock cycle and on the edges around each change of state. Monitors check that ready falls at least a clock cycle before the clamp closes on every cause but hold, and that mode_5k moves only with the clamp closed. The reset test holds the sequencer by rst_n and by pd with the other inputs at 0, unknown or random, and counts unknown outputs. Both report 0 in the same run. Both begin every run with a hold, so neither starts the flip-flops in the state that they come up in at power-up (section 8).

## 10 Behavioural model

The Verilog-A model (model/haylet_filter.va) is the biquad of section 1 with each OTA as its two stages. The input pair gives Itail tanh(vid / (2 n Ut)) into the first-stage conductance and capacitance, the Miller capacitor with its zero resistor closes the loop around the second stage, and the second stage is a polynomial in its gate and output voltages fitted to its own DC transfer. The distortion of both stages therefore sits inside the Miller loop as it does on transistors. The model adds input-referred white and flicker noise, a common-mode loop whose transconductance is fitted so that the bandwidth from vcm to the output common mode matches the transistor OTA's, an avdd coupling of each half fitted from an OTA ripple ac on one fixed-seed mismatch sample, and resistors and capacitors as unit values times their counts with 4kT/R noise. The parameter sel_5k selects the mode: 40 integrating units a side instead of 20, and the OTA fitted at the mode's bias.

The model bench fits the parameters at each corner and in each mode from simulations of the OTA (open-loop ac, stage transfers, common-mode response, ripple and noise, fed from haylet_bias), one resistor unit and one capacitor unit, and compares the model with the transistor filter, both extracted integrators included. The bench's decks are plain ngspice files in benches/model/, which haylet/modelbench.py fills with .param and .include lines. Its figures in the clean-clone CI run of commit ebff448 are listed below.

| Corner | Mode | f3db, transistors | f3db, model | Error | THD, transistors | THD, model | avdd rejection, transistors | avdd rejection, model | Common-mode bandwidth, transistors and model |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 kHz | 9.420 kHz | 9.407 kHz | 0.13% | -132.9 dB | -129.5 dB | 84.1 dB | 76.0 dB | 1059 and 1059 kHz |
| ss_cold | 10 kHz | 7.519 kHz | 7.501 kHz | 0.23% | -125.9 dB | -125.6 dB | 81.3 dB | 72.7 dB | 841 and 841 kHz |
| ss_hot | 10 kHz | 7.248 kHz | 7.231 kHz | 0.23% | -123.8 dB | -125.4 dB | 85.3 dB | 75.2 dB | 827 and 827 kHz |
| ff_cold | 10 kHz | 12.572 kHz | 12.571 kHz | 0.02% | -136.5 dB | -130.9 dB | 84.9 dB | 78.4 dB | 1406 and 1406 kHz |
| ff_hot | 10 kHz | 12.115 kHz | 12.114 kHz | 0.01% | -129.7 dB | -128.5 dB | 90.0 dB | 80.5 dB | 1359 and 1359 kHz |
| tt | 5 kHz | 4.688 kHz | 4.702 kHz | 0.30% | -129.2 dB | -121.9 dB | 81.2 dB | 70.9 dB | 644 and 644 kHz |
| ss_cold | 5 kHz | 3.741 kHz | 3.749 kHz | 0.23% | -124.3 dB | -119.3 dB | 77.8 dB | 67.9 dB | 509 and 509 kHz |
| ss_hot | 5 kHz | 3.606 kHz | 3.615 kHz | 0.23% | -122.9 dB | -120.8 dB | 80.8 dB | 70.2 dB | 511 and 511 kHz |
| ff_cold | 5 kHz | 6.257 kHz | 6.283 kHz | 0.41% | -130.5 dB | -122.1 dB | 81.3 dB | 71.9 dB | 840 and 840 kHz |
| ff_hot | 5 kHz | 6.029 kHz | 6.054 kHz | 0.41% | -122.4 dB | -120.7 dB | 85.7 dB | 74.3 dB | 834 and 834 kHz |

The model's -3 dB frequency lies within 0.01 to 0.23% of the transistors' in the 10 kHz mode and 0.23 to 0.41% in the 5 kHz mode, against the 3% of rows model_f3db and model_f3db_5k. Its THD at 1.0 Vpp and 1 kHz reads 1.7 dB lower to 5.6 dB higher than the transistors' in the 10 kHz mode, and 1.7 to 8.5 dB higher in the 5 kHz mode, where the gap is widest at tt and ff_cold, the corners at which the transistors' figure is lowest. The model's common-mode bandwidth matches the transistor OTA's to the printed kHz at every corner in both modes, since gm_cm is fitted to it. Its avdd rejection at 10 kHz reads 6.5 to 10.1 dB under the transistors' in the 10 kHz mode and 9.4 to 11.4 dB under in the 5 kHz mode. In the CI run of commit 3abb857, before the CMFB diodes widened from 6.1 to 6.25 um (Haylet design failures, section 8.10), the same sample gave the transistors 69.7 dB at tt in the 10 kHz mode and 67.5 dB in the 5 kHz mode, against 84.1 and 81.2 dB now, while the OTA ripple rejection from which the model's coupling is fitted read 34.7 dB in both runs; the cause of that rise has not been isolated. The noise integrated from 20 Hz to 10 kHz agrees within 2.6 uVrms at every corner in both modes.

The two avdd rejections are taken on the same fixed-seed mismatch sample. The model's two OTAs share the coupling fitted on the one OTA of the ripple deck, while the transistor filter's OTAs each draw their own mismatch, so the two figures differ by the scatter between samples; no limit is set on the gap. The whole filter's rejection over eight samples is in section 4. The fitted parameters at tt are listed below.

| Parameter | 10 kHz mode at tt | 5 kHz mode at tt |
|---|---|---|
| Input pair tail current, Itail | 4.23 uA | 2.08 uA |
| n Ut of the input pair | 40.1 mV | 37.8 mV |
| Second-stage gm2 | 248 uS | 137 uS |
| Second-stage output conductance | 5.13 uS | 3.43 uS |
| First-stage node capacitance | 1.44 pF | 1.32 pF |
| Miller zero resistor | 21.1 kohm | 42.0 kohm |
| Open-loop gain, transistors | 75.51 dB | 73.32 dB |
| Open-loop gain, model | 75.51 dB | 73.31 dB |
| Unity-gain frequency, transistors | 4.19 MHz | 2.32 MHz |
| Unity-gain frequency, model | 4.09 MHz | 2.42 MHz |
| Common-mode transconductance gm_cm, and over the pair's gm | 21.3 uS, 0.404 | 13.2 uS, 0.481 |
| Input-referred white noise | 32.5 nV/sqrt(Hz) | 45.1 nV/sqrt(Hz) |
| Flicker corner | 1007 Hz | 625 Hz |
| OTA ripple rejection, one fixed-seed mismatch sample | 34.7 dB | 31.8 dB |
| Resistor unit | 83.79 kohm | 83.79 kohm |
| Capacitor unit | 0.999 pF | 0.999 pF |

`make thd-sweep` runs THD on the model against output amplitude (0.1 to 1.6 Vpp differential) at 1, 3 and 5 kHz, at tt and ss_cold, in both modes, and model/thd_sweep.csv holds its results (generated on commit 4fef6ed; 108 points, none failed). The sweep was not run again after the CMFB diodes widened from 6.1 to 6.25 um and the clamp's hold grew to 24 cycles (Haylet design failures, sections 8.9 and 8.10); the model's THD at 1.0 Vpp and 1 kHz on the final circuit is in the table above. Up to 1.6 Vpp THD stays under -112.4 dB in the 10 kHz mode (worst at ss_cold, 3 kHz) and under -109.0 dB in the 5 kHz mode (worst at ss_cold, 1 kHz); at 1.0 Vpp it is -124.9 and -119.2 dB at worst. The 5 kHz mode reads higher at 1 kHz because its OTAs run at half the current, so their loop gain at a given frequency is lower. Points under about -140 dB, at the smallest amplitudes, lie below what the transient settings have been shown to resolve.

![THD of the Verilog-A model against amplitude in both modes](plot_thd.png)

## 11 Layout

Both integrators are drawn in Magic from the kit's device generators by one script, called with each integrator's resistor array. The OTA's transistors are one layout, placed in both. They sit under the capacitor array and right of the resistor array, and a channel of metal2 tracks and metal3 stubs joins them, with the mated tracks of the two halves side by side between avss shields. Integrator A is 444 by 447 um and integrator B 379 by 447 um. The matching of their devices is listed below.

| Devices | Arrangement |
|---|---|
| Input pair | Ten fingers a side in ABBA order, one dummy finger at each end |
| Loads and CMFB diodes | Interdigitated, one orientation |
| Second stage | Mirrored about the signal axis |
| Integrator A: R1, R3, RQ and CMFB sense | One row of 84 units of 1.41 by 362.6 um, halves interleaved in pairs and mirrored about the centre, a dummy at each end |
| Integrator B: R2 and CMFB sense | One row of 50 units of 1.41 by 362.6 um, halves interleaved in pairs and mirrored about the centre, a dummy at each end |
| Miller zero resistors | Four 90 um units in one guard ring |
| Integrating, Miller and CMFB capacitors | 13 by 10 array of 22.2 um units with a ring of dummies, integrating halves in a checkerboard, the added units of the 5 kHz mode sharing the centroid of the first; the same in both integrators |
| Mode switches S1 and S2 | Beside the virtual-ground stubs, one set a half |

signoff/integ_a.toml and signoff/integ_b.toml judge each drawn integrator's DRC, LVS and extraction, and its one row alone: integrator A's characteristic frequency and integrator B's unity-gain frequency, 1/(2 pi R2 C), from an ac bench of the block driven through its R2 and loaded by 5 pF and by integrator A's R3. Every row of signoff/haylet.toml simulates both extractions, capacitance only, with the bias, the power-down network and the buffer as schematic. The bias, the power-down network, the sequencer and the top cell are not drawn yet.

![Integrator A, rendered from its GDS by scripts/render_layout.py](layout_integ_a.png)

![Integrator B, rendered from its GDS by scripts/render_layout.py](layout_integ_b.png)

## 12 Not met

Two rows are not met and are out of reach after three recorded attempts (signoff/attempts/). When avdd falls to 0 V in 1 us, an output leaves 10 mV of its value 22 to 28 ns after the fall starts, while avdd is still 1.57 to 1.92 V (third recorded attempt). No level check that must hold at 1.62 V can see that in time. The figures of the clean-clone CI run of commit ebff448 are listed below.

| Row | Limit | Best and worst over the five corners | Unit | Worst at |
|---|---|---|---|---|
| ready falls before an output leaves 10 mV, avdd falling to 0 V in 1 us | at least 0 | -0.302 and -0.459 | us | ff_cold |
| Worst clamped node from vcm within 5 us of the clamp closing, avdd falling in 1 us | at most 5 | 605 and 714 | mV | ss_hot |

Every row of the 5 kHz mode is met in that run. At the crossings of the corner ranges, run outside CI (crossings/results.md), in the run on the sources of commit ebff448 with both integrators extracted, three cases are not met, and signoff/pending lists them: at x_slow_low_cold a change into the 5 kHz mode never ends and mismatch sample 6 puts bias_ok's rise level above 1.62 V, so bias_ok never rises, in both modes; at x_fast_hot_low_supply a brown-out in the 5 kHz mode with avdd returning over 1 ms lets mode_5k return 15 times before the filter settles, although the case's timing rows are met. Each comes from bias_ok's rise level lying within about 0.1 V of avdd at those crossings, where the step to half current pulls the flag down (Haylet design failures, section 8.7); the fix belongs in the bias and is not yet made. The same cause makes the filter fail to wake at fs transistors with avdd at 1.62 V, as the next paragraph gives. Every other row is met at the three crossings, with the -3 dB frequency at 7.13 to 12.77 kHz in the 10 kHz mode and 3.55 to 6.35 kHz in the 5 kHz mode. The bias, the power-down network and the sequencer are not drawn, so their figures come from their schematics. Noise is taken from .noise only, since ngspice's devices are silent in transient.

fs transistors (fast NMOS, slow PMOS) lie outside the corners of section 3, which take typical, slow and fast transistors, and no crossing or bench of the project runs them, so no row holds them. Simulations of the whole filter with fs transistors and avdd and dvdd at 1.62 V, outside the benches and not kept, failed as follows. At 27 C with typical passives and no mismatch, the clamp never opens after pd is released in the 10 kHz mode, so ready never rises. At 0 C with low passives and no mismatch, the same happens in both modes. At 0 C with high passives, some mismatch samples never raise bias_ok, both from power-down and on a slow avdd ramp with pd already low, and for some a change into the 5 kHz mode never ends, as mode_5k cycles and ready stays low.
