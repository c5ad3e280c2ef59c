# Haylet datasheet

Fully differential second-order Butterworth low-pass filter, 10 kHz, for SKY130 at 1.8 V

## 1 Description

Haylet is a hard macro that filters audio ahead of the ADC of a hearing-aid and wearable chip. It is an active-RC Tow-Thomas biquad of two integrators with 0 dB passband gain and a -3 dB frequency near 9.4 kHz at the typical corner, inside a window of 7.0 to 13.0 kHz at every corner. It runs from an analog supply of 1.62 to 1.98 V between 0 and 70 C. A power-down pin stops all analog current, and a sequencer on its own logic supply brings the filter back from power-down and raises ready once the outputs are valid.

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
| rst_n | input | dvdd | Logic reset, active low, asynchronous |
| pd | input | dvdd | Power-down, active high, asynchronous |
| sel_5k | input | dvdd | High selects the 5 kHz corner at half the current. It may change at any time, and each change costs a new settling with ready low |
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

Every figure comes from `signoff run` on signoff/haylet.toml (the whole filter) or signoff/integ_a.toml (integrator A alone). The source column says whether a figure comes from the schematic, from the extracted core (integrator A extracted from its layout, capacitance only, with the other blocks as schematic), from the Verilog-A model, or from the sequencer's RTL and routed netlist. Rows marked stretch are printed and gate nothing.

<!-- characteristics: begin -->
The table below is copied by scripts/results_table.py from the tables of the clean-clone CI run of commit fc636fa on 2026-12-24 (`signoff run` on both configurations; CI took 13 min 33 s wall and 78 min 38 s CPU). Each row gives the limit, the worst value over every corner and sample that the row runs, where that value falls, and the source of the figure.

| Row | Limit | Worst | Unit | Corner or sample | Source | Status |
|---|---|---|---|---|---|---|
| Passband gain at 1 kHz, whole circuit with sequencer, typical corner | at least -0.5, at most 0.5 | -0.012528 | dB | tt | extracted core | met on the schematic |
| Passband gain at 1 kHz, whole circuit with sequencer | at least -0.5, at most 0.5 | -0.015225 | dB | ff_hot | extracted core | met on the schematic |
| -3 dB frequency | at least 7, at most 13 | 7.2881 | kHz | ss_hot | extracted core | met on the schematic |
| THD at 1 kHz, 1.0 Vpp differential output | at most -70 | -124.03 | dB | ss_hot | extracted core | met on the schematic |
| Differential output noise, 20 Hz to 10 kHz, from .noise | at most 100 | 42.563 | uVrms | ss_hot | extracted core | met on the schematic |
| Rejection from avdd to differential output at 10 kHz, worst mismatch sample | at least 46 | 67.331 | dB | ss_cold sample 7 | extracted core | met on the schematic |
| Active analog supply current | at most 130 | 82.052 | uA | tt | extracted core | met on the schematic |
| Power-down analog supply current | at most 200 | 1.9567 | nA | ff_hot | extracted core | met on the schematic |
| Wake-up from power-down release to ready with outputs within 10 mV | at most 300 | 188.5 | us | ss_cold | extracted core | met on the schematic |
| Passband peaking | at most 0.3 | 0.0004761 | dB | ff_cold | extracted core | met on the schematic (stretch) |
| Rejection from avdd to differential output at 10 kHz, worst mismatch sample | at least 60 | 67.331 | dB | ss_cold sample 7 | extracted core | met on the schematic (stretch) |
| Untrimmed differential output offset, sigma over mismatch | no limit | 4.0046 | mV | tt, sigma of 8 samples | extracted core | measured on the schematic (stretch) |
| Differential-mode loop phase margin, worst OTA in its integrator | at least 45 | 73.02 | deg | ff_hot | extracted core | met on the schematic |
| Common-mode feedback loop phase margin, worst OTA in its integrator | at least 45 | 80.46 | deg | ff_hot | extracted core | met on the schematic |
| Bias start-up to within 5% of final current | at most 50 | 4.7016 | us | ss_cold | schematic | met on the schematic |
| Verilog-A model against transistors, -3 dB frequency error | at most 3 | 0.78449 | % | ss_cold | model and extracted core | met on the schematic |
| Sequencer self-checking bench, failed checks | at most 0 | 0 |  | tt | sequencer RTL in Icarus | met |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | 0 |  | tt | sequencer RTL in Icarus | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 994.13 | ns | tt | sequencer routed by OpenROAD on sky130hd | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1116 | ns | tt | sequencer routed by OpenROAD on sky130hd | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | sequencer routed by OpenROAD on sky130hd | met |
| ready after both outputs are within 10 mV, default counts | at least 0 | 28.945 | us | ss_hot | extracted core | met on the schematic |
| ready after both outputs are within 10 mV, counts at 0 and 255 | at least 0 | 18.945 | us | ss_hot ready_count=0 settle_count=0 | extracted core | met on the schematic |
| Wake-up with counts at 0 and 255 | at most 300 | 262.5 | us | ss_cold ready_count=0 settle_count=255 | extracted core | met on the schematic |
| bias_ok_d with avdd at 0 V and dvdd up | at least -0.1, at most 0.1 | -6.8241e-06 | V | tt | schematic | met on the schematic |
| pd_a below avdd with dvdd at 0 V | at least -0.1, at most 0.1 | 3e-06 | V | ff_cold | schematic | met on the schematic |
| Clamp gate drive below avdd with dvdd at 0 V | at least -0.1, at most 0.1 | 1e-06 | V | tt | schematic | met on the schematic |
| Untrimmed differential output offset, sigma over mismatch | no limit | 4.0046 | mV | tt, sigma of 8 samples | extracted core | measured on the schematic (stretch) |
| OTA DC gain in its block bench (target 66 dB) | no limit | 73.699 | dB | tt | schematic | measured on the schematic (stretch) |
| OTA unity-gain frequency in the filter over f0 (target 250) | no limit | 301.8 |  | tt | extracted core | measured on the schematic (stretch) |
| CMFB loop unity-gain frequency (target 300 kHz) | no limit | 591.9 | kHz | tt | extracted core | measured on the schematic (stretch) |
| Clamp switch on-resistance at 0.9 V | no limit | 0.076757 | kohm | tt | schematic | measured on the schematic (stretch) |
| THD change at tenfold tighter reltol and half the step | at most 1 | 0.0051919 | dB | ff_cold | extracted core | met on the schematic |
| Poly resistor noise in .noise over 4kTR | at least 0.95, at most 1.05 | 1 |  | tt | extracted core | met on the schematic |
| One unit of high-sheet poly, 1.41 um by the unit length | no limit | 83.787 | kohm | tt | schematic | measured (stretch) |
| One MIM unit, 22.2 um square | no limit | 0.99904 | pF | tt | schematic | measured (stretch) |
| ready falls 0.5 us before an output leaves 10 mV, avdd falling to 0 V in 100 us | at least 0.5 | 3.5083 | us | ff_cold fall_us=100 | extracted core | met on the schematic |
| ready falls before an output leaves 10 mV, avdd falling to 0 V in 1 us | at least 0 | -0.4575 | us | ff_cold fall_us=1 | extracted core | missed on the schematic |
| Worst clamped node from vcm within 5 us of the clamp closing, avdd falling in 100 us | at most 5 | 4.6543 | mV | ss_hot fall_us=100 | extracted core | met on the schematic |
| Worst clamped node from vcm within 5 us of the clamp closing, avdd falling in 1 us | at most 5 | 704.29 | mV | ss_hot fall_us=1 | extracted core | missed on the schematic |
| Worst clamped node from vcm over the last 5 us before the clamp opens | at most 5 | 2.1732 | mV | ss_hot | extracted core | met on the schematic |
| Worst clamped node from vcm before the clamp opens, counts at 0 and 255 | at most 5 | 2.1732 | mV | ss_hot ready_count=0 settle_count=255 | extracted core | met on the schematic |
| Current drawn from vcm at 0.9 V with avdd at 0 V, held and released | at most 200 | 1.2541 | nA | ff_hot | extracted core | met on the schematic |
| avdd at which bias_ok rises, 1 ms and 10 ms ramps | at least 1.3, at most 1.62 | 1.5395 | V | ss_cold ramp_ms=1 | schematic | met on the schematic |
| avdd at which bias_ok rises, 1 ms ramp, 8 mismatch samples | at least 1.3, at most 1.62 | 1.5822 | V | ss_cold ramp_ms=1 sample 6 | schematic | met on the schematic |
| avdd at which bias_ok falls, 1 ms and 10 ms ramps | at least 1.3, at most 1.62 | 1.4202 | V | ff_cold ramp_ms=1 | schematic | met on the schematic |
| Bias start-up to within 5% of final current, 8 mismatch samples | at most 50 | 4.7837 | us | ss_cold sample 2 | schematic | met on the schematic |
| bias_ok rises after the current is within 5% of final, 8 mismatch samples | at least 0 | 0.42684 | us | ss_cold sample 8 | schematic | met on the schematic |
| ready falls 0.5 us before an output leaves 10 mV, change into the 5 kHz mode | at least 0.5 | 1.0429 | us | ff_cold to_5k=1 | extracted core | met on the schematic |
| Change into the 5 kHz mode to ready with outputs within 10 mV | at most 600 | 356.5 | us | tt to_5k=1 | extracted core | met on the schematic |
| ready after both outputs are within 10 mV, change into the 5 kHz mode | at least 0 | 58.005 | us | ss_hot to_5k=1 | extracted core | met on the schematic |
| ready falls 0.5 us before an output leaves 10 mV, change into the 10 kHz mode | at least 0.5 | 1.0436 | us | ff_cold to_5k=0 | extracted core | met on the schematic |
| Change into the 10 kHz mode to ready with outputs within 10 mV | at most 300 | 180.5 | us | tt to_5k=0 | extracted core | met on the schematic |
| ready after both outputs are within 10 mV, change into the 10 kHz mode | at least 0 | 28.949 | us | ss_hot to_5k=0 | extracted core | met on the schematic |
| Lowest bias_ok after mode_5k rises, change into the 5 kHz mode | no limit | 1.794 | V | tt to_5k=1 | extracted core | measured on the schematic (stretch) |
| THD at 1 kHz and 1.0 Vpp differential on the Verilog-A model | no limit | -129.48 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| THD at 1 kHz and 1.0 Vpp differential on transistors, in the model bench | no limit | -133.08 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| THD of the Verilog-A model less that of the transistors | no limit | 3.5989 | dB | tt | model and extracted core | measured on the schematic (stretch) |
| 5 kHz mode: passband gain at 1 kHz, whole circuit with sequencer | at least -0.5, at most 0.5 | -0.03582 | dB | ss_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: -3 dB frequency | at least 3.5, at most 6.5 | 3.6285 | kHz | ss_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: THD at 1 kHz, 1.0 Vpp differential output | at most -70 | -122.4 | dB | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: differential output noise, 20 Hz to 10 kHz, from .noise | at most 100 | 36.759 | uVrms | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: rejection from avdd to differential output at 10 kHz, worst mismatch sample | at least 46 | 66.612 | dB | ss_cold sel_5k=1 sample 7 | extracted core | met on the schematic |
| 5 kHz mode: active analog supply current | at most 65 | 42.18 | uA | tt sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: power-down analog supply current with the mode held high | at most 200 | 1.958 | nA | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: wake-up from power-down release to ready with outputs within 10 mV | at most 600 | 368.5 | us | ss_cold sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: ready after both outputs are within 10 mV, default counts | at least 0 | 58.005 | us | ss_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: ready after both outputs are within 10 mV, counts at 0 and 255 | at least 0 | 36.596 | us | ss_hot ready_count=0 sel_5k=1 settle_count=255 | extracted core | met on the schematic |
| 5 kHz mode: wake-up with counts at 0 and 255 | at most 600 | 516.5 | us | ss_cold ready_count=0 sel_5k=1 settle_count=255 | extracted core | met on the schematic |
| 5 kHz mode: worst clamped node from vcm over the last 5 us before the clamp opens | at most 5 | 2.3922 | mV | ss_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: worst clamped node from vcm before the clamp opens, counts at 0 and 255 | at most 5 | 2.3922 | mV | ss_hot ready_count=0 sel_5k=1 settle_count=0 | extracted core | met on the schematic |
| 5 kHz mode: differential-mode loop phase margin, worst OTA in its integrator | at least 45 | 61.86 | deg | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: common-mode feedback loop phase margin, worst OTA in its integrator | at least 45 | 72.2 | deg | ff_hot sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: bias start-up to within 5% of final current | at most 50 | 7.1544 | us | ss_cold sel_5k=1 | schematic | met on the schematic |
| 5 kHz mode: bias_ok rises after the current is within 5% of final, 8 mismatch samples | at least 0 | 0.80934 | us | ss_cold sel_5k=1 sample 8 | schematic | met on the schematic |
| 5 kHz mode: avdd at which bias_ok rises, 1 ms ramp | at least 1.3, at most 1.62 | 1.5335 | V | ss_cold ramp_ms=1 sel_5k=1 | schematic | met on the schematic |
| 5 kHz mode: avdd at which bias_ok rises, 1 ms ramp, 8 mismatch samples | at least 1.3, at most 1.62 | 1.5926 | V | ss_cold ramp_ms=1 sel_5k=1 sample 6 | schematic | met on the schematic |
| 5 kHz mode: avdd at which bias_ok falls, 1 ms ramp | at least 1.3, at most 1.62 | 1.3985 | V | ff_hot ramp_ms=1 sel_5k=1 | schematic | met on the schematic |
| 5 kHz mode: ready falls 0.5 us before an output leaves 10 mV, avdd falling to 0 V in 100 us | at least 0.5 | 3.131 | us | ff_cold fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: worst clamped node from vcm within 5 us of the clamp closing, avdd falling in 100 us | at most 5 | 4.8235 | mV | ss_cold fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| Brown-out to 1.0 V: ready falls 0.5 us before an output leaves 10 mV | at least 0.5 | 3.225 | us | ss_cold brown=1 fall_us=100 | extracted core | met on the schematic |
| Brown-out to 1.0 V: avdd back at 1.62 V to ready with outputs within 10 mV | at most 300 | 168.5 | us | ss_cold brown=1 fall_us=100 | extracted core | met on the schematic |
| Brown-out to 1.0 V: ready after both outputs are within 10 mV | at least 0 | 28.449 | us | ss_hot brown=1 fall_us=100 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, ready falls 0.5 us before an output leaves 10 mV | at least 0.5 | 3.101 | us | ff_cold brown=1 fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, avdd back at 1.62 V to ready with outputs within 10 mV | at most 600 | 352.26 | us | ff_hot brown=1 fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, ready after both outputs are within 10 mV | at least 0 | 54.449 | us | ss_hot brown=1 fall_us=100 sel_5k=1 | extracted core | met on the schematic |
| 5 kHz mode: brown-out to 1.0 V, lowest bias_ok after mode_5k returns | no limit | 1.615 | V | tt brown=1 fall_us=100 sel_5k=1 | extracted core | measured on the schematic (stretch) |
| m5 with dvdd at 0 V, from both states of the mode latch | at least -0.1, at most 0.1 | 3.0526e-06 | V | ff_cold | schematic | met on the schematic |
| 5 kHz mode: passband peaking | at most 0.3 | 0.00010273 | dB | ff_cold sel_5k=1 | extracted core | met on the schematic (stretch) |
| 5 kHz mode: untrimmed differential output offset, sigma over mismatch | no limit | 4.765 | mV | tt sel_5k=1, sigma of 8 samples | extracted core | measured on the schematic (stretch) |
| Integrator A characteristic frequency, DC gain times pole frequency | at least 7, at most 13 | 7.1428 | kHz | ss_hot | extracted core | met |
<!-- characteristics: end -->

signoff calls a row of the filter's configuration met on the schematic whenever any block in its run is schematic, even where integrator A is extracted. A row with no limit gives its value at tt, or the statistic that it names. The sequencer's rows run once, in the slot of tt, and section 8 gives the Liberty corner of each slack. The model's agreement at every corner is in section 9.

## 5 Typical performance curves

The curves below are drawn by scripts/plot_datasheet.py (`make plots`) from `signoff sim` runs of the project's own benches. Each figure names its source, its corners and the commit of the run in a note under the plot.

The magnitude response at the five corners comes from the ac bench on the extracted core, in the run of commit ffa41d6. The -3 dB frequency is 9.48 kHz at tt, 7.56 kHz at ss_cold, 7.29 kHz at ss_hot, 12.66 kHz at ff_cold and 12.20 kHz at ff_hot.

![Differential magnitude response at the five corners](plot_magnitude.png)

The differential output noise density comes from the noise bench on the extracted core, in the same run. At 1 kHz it is 377 nV/sqrt(Hz) at ff_cold to 490 nV/sqrt(Hz) at ss_hot, and the integrated noise from 20 Hz to 10 kHz is 35.9 to 42.6 uVrms.

![Differential output noise density at the five corners](plot_noise.png)

The wake-up waveform at tt with the default counts comes from the wakeup bench on the extracted core with the sequencer in the loop, in the same run. The clamp opens 27.5 us after pd falls, the differential output enters its 10 mV window at 128.4 us, and ready rises at 187.5 us.

![Wake-up at tt with the default counts](plot_wakeup.png)

## 6 Wake-up timing and programmed counts

The sequencer holds the filter off while pd is high or rst_n is low. This hold acts without the clock: it clears bias_en and ready, closes the clamp and resets every count. Once the hold has passed a two-flop synchroniser, the sequencer raises bias_en, waits for bias_ok through a second synchroniser, counts settle_count cycles with the clamp closed, opens the clamp, counts ready_count cycles and raises ready. The events at the default counts with a 1 MHz clock are listed below.

| Event | Rule | At tt |
|---|---|---|
| bias_en rises | 3 clock edges after the hold is released | 2 to 3 us, from the rule |
| Clamp opens | settle_count plus 4 clock edges after bias_ok rises | 27.5 us |
| Outputs within 10 mV of final | set by f0 and Q | 128.4 us |
| ready rises | ready_count cycles after the clamp opens | 187.5 us |

The times at tt come from the wakeup bench on the extracted core with the sequencer in the loop (the run of commit ffa41d6 drawn in section 5), with the input held at 0.5 V differential so that the output travels to full scale. The worst wake-up over the corners is in section 4.

Both counts saturate to a legal range so that ready never rises before the outputs settle and the wake-up stays within 300 us. ready_count is saturated first and settle_count then takes what is left of 250 cycles, as the table below gives.

| Count | Default, as the benches drive it | Saturated range |
|---|---|---|
| ready_count | 160 | 150 to 234 |
| settle_count | 16 | 16 to 250 minus the saturated ready_count |

The clamp is held for at least 16 cycles after bias_ok because the OTAs dip as their bias starts and need about 16 us at ss_cold to bring the clamped nodes back to vcm.

The filter leaves operation in one order whatever the cause: ready falls first, the clamp closes at least one clock cycle later, and the mode moves only once the clamp is closed. Every way out of the settle count or the active state passes a state LEAVE for one clock. The order of each cause is listed below, with clock edges counted from the one that sees the cause.

| Cause | ready | Clamp | Mode |
|---|---|---|---|
| Lasting change of sel_5k, after its two-flop synchroniser | Falls on the edge that sees the change | Closes on the next edge | Follows sel_5k on the edge after |
| Fall of bias_ok | Falls at once, without the clock | Closes on the second edge after the synchronised fall | Held in the 10 kHz mode from the edge after the clamp closes until bias_ok is seen again |
| pd high or rst_n low | Falls at once | Closes at once | 10 kHz mode at once |

A fall of bias_ok shorter than a clock cycle takes the same path as a lasting one: the fall sets a flip-flop that gates the bias synchroniser's input until the sequence is back in its bias wait, and the clamp can't open while it is set. bias_en stays high through a loss. Once bias_ok is seen again the sequencer gives the mode one clock to follow sel_5k and starts the settle count afresh, in both modes.

## 7 Power-up and supply rules

avdd and dvdd may come up in either order and may each lie anywhere in 1.62 to 1.98 V. With dvdd at 0 V the level shifters settle in the power-down state, and the filter drew 1.9 nA at most from avdd in the no_dvdd case of the crossings run (crossings/results.md, extracted core). With avdd at 0 V, bias_ok_d stays low, so ready never rises. vcm may stay at 0.9 V while avdd is at 0 V, and the filter then draws 1.37 nA at most from it (row vcm_with_avdd_off in section 4).

bias_ok requires avdd above a level with 45 to 70 mV of hysteresis (bias_level bench at the five corners, schematic, in the runs that the README names). On 1 ms and 10 ms ramps it rises at 1.54 V at most (1.58 V over eight mismatch samples, 1.59 V in the 5 kHz mode) and falls at 1.42 V at least (1.40 V in the 5 kHz mode), in the clean-clone CI run of commit fc636fa, so on a slow ramp ready can rise before avdd reaches 1.62 V. The filter works there, but the figures of section 4 hold only from 1.62 V.

When avdd falls to 0 V over 100 us, ready falls at least 3.51 us (10 kHz mode) and 3.13 us (5 kHz mode) before either output leaves 10 mV of its value, against the 0.5 us of rows avdd_loss_ready_slow and avdd_loss_ready_slow_5k, and the clamp then closes. In a brown-out, avdd falls from its corner value to 1.0 V over 100 us, stays there 50 us and returns over 100 us. ready falls at least 3.23 and 3.10 us ahead of the outputs in the two modes, and once avdd is back at 1.62 V the filter wakes again and raises ready with both outputs within 10 mV in 168.5 us at most in the 10 kHz mode and 352.3 us in the 5 kHz mode, within the mode's wake-up limits of 300 and 600 us. These figures are the worst over the five corners in the clean-clone CI run of commit fc636fa, on the extracted core. When avdd falls in 1 us, an output moves within 30 ns while avdd is still above 1.57 V (third recorded attempt in signoff/attempts/), before any level check can see the loss, so ready then falls after the outputs have moved. Section 11 gives those figures.

## 8 Sequencer timing

The sequencer is synthesised and routed by OpenROAD-flow-scripts on the kit's sky130hd cells at 1 MHz (flow/haylet_seq, bench seq_flow). The routed design is timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, each in its own session, with a 5% derate on cell and wire delays. The fast Liberty stops at 1.95 V, short of the 1.98 V that dvdd may reach. pd, rst_n, bias_ok and sel_5k are asynchronous and reach reset pins and two-flop synchronisers, and the counts are static, so every path from these inputs is false. The figures of the clean-clone CI run of commit fc636fa are listed below.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 994.13 ns | 997.99 ns |
| Worst hold slack | 0.576 ns | 0.112 ns |
| Routing violations | 0 | 0 |
| Logic cells, without taps and fillers | 278 | 278 |

The self-checking testbench (benches/seq/haylet_seq_tb.sv) runs the RTL in Icarus around a behavioural model of the bias and the outputs, and checks every output on every clock edge against a cycle model of the sequence. It runs in both modes and covers reset, pd and rst_n with the clock stopped, pd toggled during both counts, bias_ok lost and glitched in each state and on the edges around the clamp's release, a late and an absent avdd, the counts at 0, 255 and each saturation edge, and changes of sel_5k in every state, shorter than a clock cycle and on the edges around each change of state. Monitors check that ready falls at least a clock cycle before the clamp closes on every cause but hold, and that mode_5k moves only with the clamp closed. The reset test holds the sequencer by rst_n and by pd with the other inputs at 0, unknown or random, and counts unknown outputs. Both report 0 in the same run.

## 9 Behavioural model

The Verilog-A model (model/haylet_filter.va) is the biquad of section 1 with each OTA as its two stages. The input pair gives Itail tanh(vid / (2 n Ut)) into the first-stage conductance and capacitance, the Miller capacitor with its zero resistor closes the loop around the second stage, and the second stage is a polynomial in its gate and output voltages fitted to its own DC transfer. The distortion of both stages therefore sits inside the Miller loop as it does on transistors. The model adds input-referred white and flicker noise, a common-mode loop that holds the outputs at vcm, an avdd coupling of each half fitted from an OTA ripple ac on one fixed-seed mismatch sample, and resistors and capacitors as unit values times their counts with 4kT/R noise.

The model bench fits the parameters at each corner from simulations of the OTA (open-loop ac, stage transfers and noise, fed from haylet_bias), one resistor unit and one capacitor unit, and compares the model with the transistor filter, extracted integrator A included. Its figures in the clean-clone CI run of commit fc636fa, all in the 10 kHz mode, are listed below.

| Corner | f3db, transistors | f3db, model | Error | THD, transistors | THD, model | Noise, transistors | Noise, model |
|---|---|---|---|---|---|---|---|
| tt | 9.478 kHz | 9.407 kHz | 0.75% | -133.1 dB | -129.5 dB | 39.4 uVrms | 39.1 uVrms |
| ss_cold | 7.560 kHz | 7.501 kHz | 0.78% | -126.1 dB | -125.6 dB | 37.9 uVrms | 39.2 uVrms |
| ss_hot | 7.288 kHz | 7.231 kHz | 0.77% | -124.0 dB | -125.4 dB | 42.6 uVrms | 39.9 uVrms |
| ff_cold | 12.660 kHz | 12.571 kHz | 0.71% | -136.6 dB | -130.9 dB | 35.9 uVrms | 37.2 uVrms |
| ff_hot | 12.200 kHz | 12.114 kHz | 0.70% | -129.7 dB | -128.4 dB | 40.6 uVrms | 38.2 uVrms |

The model's -3 dB frequency lies 0.7 to 0.8% under that of the transistors at every corner, against the 3% of the specification. Its THD at 1.0 Vpp and 1 kHz lies within 1.5 dB of the transistors' at ss_cold, ss_hot and ff_hot and reads 3.6 dB (tt) and 5.7 dB (ff_cold) higher where the transistors' figure is lowest. The fitted parameters at tt are listed below.

| Parameter | Value at tt |
|---|---|
| Input pair tail current, Itail | 4.23 uA |
| n Ut of the input pair | 40.1 mV |
| Second-stage gm2 and output conductance | 248 uS, 5.13 uS |
| First-stage node capacitance | 1.49 pF |
| Miller zero resistor | 21.0 kohm |
| Open-loop gain, transistors and model | 75.51 dB, 75.51 dB |
| Unity-gain frequency, transistors and model | 3.97 MHz, 4.04 MHz |
| Input-referred white noise, flicker corner | 32.5 nV/sqrt(Hz), 1.0 kHz |
| OTA ripple rejection, one fixed-seed mismatch sample | 35.1 dB |
| Resistor unit, capacitor unit | 83.79 kohm, 0.999 pF |

The OTA's ripple rejection is taken with the OTA and the bias on one fixed-seed mismatch sample, and the model's avdd coupling is fitted from it. It read 46.4 dB in the run of commit 7d8cc23. Since then the loss boost's devices have left the bias, so the same seed draws a different sample over a changed circuit; the whole filter's avdd rejection, over 8 samples, stays at 67.3 dB or more in the 10 kHz mode (section 4).

`make thd-sweep` runs THD on the model against output amplitude (0.1 to 1.6 Vpp differential) at 1, 3 and 5 kHz, at tt and ss_cold, and model/thd_sweep.csv holds its results (commit 38b5729, no failed points). THD stays under -112 dB up to 1.6 Vpp at every point. Points under about -140 dB, at the smallest amplitudes, lie below what the transient settings have been shown to resolve.

![THD of the Verilog-A model against amplitude](plot_thd.png)

## 10 Layout

Integrator A is drawn in Magic from the kit's device generators and its core is 444 by 447 um. The OTA's transistors sit under the capacitor array and right of the resistor array, and a channel of metal2 tracks and metal3 stubs joins them, with the mated tracks of the two halves side by side between avss shields. The matching of its devices is listed below.

| Devices | Arrangement |
|---|---|
| Input pair | Ten fingers a side in ABBA order, one dummy finger at each end |
| Loads and CMFB diodes | Interdigitated, one orientation |
| Second stage | Mirrored about the signal axis |
| R1, R3, RQ and CMFB sense | One row of 84 units of 1.41 by 362.6 um, halves interleaved in pairs and mirrored about the centre, a dummy at each end |
| Integrating, Miller and CMFB capacitors | 13 by 10 array of 22.2 um units with a ring of dummies, integrating halves in a checkerboard, the added units of the 5 kHz mode sharing the centroid of the first |
| Mode switches S1 and S2 | Beside the virtual-ground stubs, one set a half |

signoff/integ_a.toml judges the drawn integrator's DRC, LVS and extraction, and its characteristic frequency alone. Every row of signoff/haylet.toml simulates its extraction, capacitance only, with the other blocks as schematic. Integrator B, the bias, the power-down network and the sequencer are not drawn yet.

![Integrator A, rendered from its GDS by scripts/render_layout.py](layout_integ_a.png)

## 11 Not met

Two rows are not met and are out of reach after three recorded attempts (signoff/attempts/). When avdd falls to 0 V in 1 us, an output leaves 10 mV of its value 22 to 28 ns after the fall starts, while avdd is still 1.57 to 1.92 V (third recorded attempt). No level check that must hold at 1.62 V can see that in time. The figures of the clean-clone CI run of commit fc636fa are listed below.

| Row | Limit | Best corner | Worst corner |
|---|---|---|---|
| ready falls before an output leaves 10 mV, avdd falling in 1 us | 0 us or more | -0.30 us | -0.46 us (ff_cold) |
| Worst clamped node within 5 us of the clamp closing, avdd falling in 1 us | 5 mV or less | 591 mV | 704 mV (ss_hot) |

The rows of the 5 kHz mode are in the table of section 4, and this datasheet has no section of its own for the mode yet. Integrator B, the bias, the power-down network and the sequencer are not drawn, so their figures come from their schematics and, for integrator B, estimated wire loads. Noise is taken from .noise only, since ngspice's devices are silent in transient.
