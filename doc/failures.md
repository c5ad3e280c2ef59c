# Haylet design failures

Each note gives a failure met while the filter was built and drawn, its cause and its fix. Every figure comes from a simulation at the corner named, of the schematic unless the note says the extracted core. Where a committed bench gave it, the note names that bench, run with `signoff sim` on the work tree. The others come from scratch decks run once while the block was designed, and those decks are not kept.

## 1 OTA

### 1.1 Latch with both outputs at 0 V
The first OTA, with fixed-bias PMOS loads, found an operating point with both outputs and both inputs at 0 V. The input pair was off, the loads pulled the first-stage outputs to avdd and the second stage was off. The state is stable because the integrator's resistors carry the output common mode back to the inputs at DC.

Fix: all of the first-stage load current is under the CMFB net, and two long bleed devices (1/16 um) pull the first-stage outputs low whenever the pair is off. A start with every node at 0 V now reaches the operating point within 20 us at tt, ss_cold and ff_hot.

### 1.2 First-stage loads in triode at ff_hot
The drain-source voltage of a first-stage load equals the source-gate voltage of the weak-inversion LVT second stage, only 0.30 V at ff_hot. Loads of 9/8 um left saturation there and the DC gain fell to 59 dB.

Fix: loads of 12/3 um (saturation voltage near 0.17 V), longer second-stage devices and 4 um sinks. The ota bench, fed from the bias block, gives 70.5 dB at ff_hot.

### 1.3 Common-mode loop with a right-half-plane pole
The output common mode reaches the inputs through the 20 pF integrating capacitors, and the output conductance of the tail turned that path into a positive loop. With the CMFB loop opened the response had a right-half-plane pole near 5 to 15 kHz, and the phase margin read 20 to 34 degrees.

Fix: an LVT cascode on the tail, gated from ibias, removes the pole. A 1 pF sense bypass and a lower error-pair gm then gave 78 to 90 degrees in a scratch deck of the OTA alone. The loop bench's figures in the filter are in the README results table.

### 1.4 Power-down leakage of 88 nA
With pd high the wide LVT second stage leaked 88 nA at ff_hot with its gates at avdd.

Fix: a standard-threshold PMOS header gated by pd. The leakage is 0.12 nA at ff_hot.

### 1.5 Output common mode 5 to 12 mV under vcm
With the clamp made of reset switches (3.2), the clamped nodes rest at the OTA's own output common mode, which the wake-up bench found 5.2 to 12.2 mV under vcm at tt, ss_hot, ff_cold and ff_hot. The CMFB diodes set the load current by their ratio to the loads, and that ratio (12 against 5.5 um) was not the tail share plus the bleed, so the error pair had to take the difference with its low gm. The extracted core then read 2.7 mV lower than the schematic at ff_hot, because the schematic load was one 12 um device where the layout has two 6 um fingers.

Fix: the schematic loads are two fingers (w=12 nf=2), the diodes are 6.1 um, and the error pair is 4 um wide. The ota bench gives 0.900 V at every corner within 1 mV.

## 2 Bias

### 2.1 Overshoot of the start-up kick
Pulling the PMOS gate line down to start the core overshot to 2.7 times the final current at ff_cold, so bias_ok rose before the current had settled.

Fix: a small PMOS kicks the cascode node up from avdd instead. The overshoot is under 1%.

### 2.2 False bias_ok on a slow ramp
With a standard-threshold start-up pull-up, the start node stayed dead below about 1 V of avdd. The comparator node then floated up and bias_ok pulsed high near 1 V with no reference current.

Fix: an LVT pull-up, so the start node resets the comparator from a low supply.

### 2.3 Supply sensitivity and an early flag
Drain-induced barrier lowering in the wide core device moved the current by 2.7% between 1.62 and 1.98 V. During a slow ramp the current also crept up while the PMOS mirror lacked headroom, so bias_ok rose at 74% of the final current.

Fix: an LVT cascode on the wide core device (0.46% over the supply range at tt), and a replica of the mirror device that holds bias_ok low until the mirror is out of triode.

### 2.4 Headroom detector too marginal
A first detector compared two branch currents with a 9% margin. At ff_hot under mismatch its node sat at mid-rail and one sample drew 6.76 uA through the following gate.

Fix: the triode-replica detector of 2.3, which has hundreds of millivolts of margin.

### 2.5 bias_ok fell with the supply already gone
On a 100 us fall of avdd on the whole macro, bias_ok fell only at 1.20 to 1.25 V, and ready fell 0.40 us (ss_cold) to 5.31 us (ff_hot) after an output had left 10 mV of its value.

Fix: an avdd level check in bias_ok. A copy of the core branch runs over five more poly units, and one unit is shorted while bias_ok is high for 45 to 70 mV of hysteresis. A first version with seven units tripped above 1.62 V at ss_cold and ss_hot, where bias_ok then never rose. The sequencer now drops ready and closes the clamp as soon as bias_ok falls.

### 2.6 Junction leak in power-down
Pull-ups on the headroom node forward-biased the replica's drain junction into its well, which sits on the cascode node. That drew 12 uA with pd high at tt.

Fix: the pull-ups were removed, since the node never needs to rise above the cascode node.

## 3 Power-down network

### 3.1 bias_en shifter kept the filter on without dvdd
A PMOS gated by the other supply was meant to pull the on-side node low once dvdd was gone. It could only pull that node to 1.15 to 1.4 V, a PMOS threshold above ground, which does not turn the cross-coupled PMOS on. With dvdd at 0 V the latch stayed on and the filter drew 5 to 10 uA at tt.

Fix: a weak default pull-up (two 0.42/20 um PMOS in series) on the power-down side of each shifter, with an NMOS keeper. No PMOS gate sees the other supply any longer. The supply_order bench holds the result at every corner, from both initial states of each latch.

### 3.2 vcm driven while avdd is off
With vcm held at 0.9 V through 100 ohm and avdd at 0 V, the wells of the clamp switches' PMOS devices, which sat on avdd, were forward-biased and about 400 uA flowed at tt in a scratch run.

Fix: the clamp is now a pair of LVT NMOS reset switches across each integrating capacitor, bodies on avss, and nothing in the power-down network reaches vcm (3.3). The vcm_hold bench draws under 1 nA from vcm with avdd at 0 V.

### 3.3 Clamps to vcm fought the biased OTAs
During the settle count the OTAs are biased, and any input offset drives them to a rail, so each output pushed 9 to 14 uA into its clamp and va_p sat 24 mV from vcm at ss_cold. An NMOS switch to vcm at ss_cold (avdd 1.62 V, source at 0.9 V) is 3.1 kohm for 20 um, so holding 3 mV would take about 200 um a node, far over the 50 fF budget of an off switch.

Fix: reset switches across the integrating capacitors. Each OTA becomes a follower that carries only the resistor currents, and the nodes rest at its output common mode (1.5).

### 3.4 Clamp opened during the OTAs' dip at bias start
When the bias starts, the OTA sinks turn on before the PMOS second stage, so the follower nodes fall to 0.2 to 0.3 V and need about 16 us at ss_cold to come back. With the smallest legal settle count of 4 cycles the clamp opened with a node 679 mV from vcm at ss_cold (wakeup bench at settle_count 0).

Fix: the settle count saturates to 16 at least and the ready count to 234 at most. The row counts_clamp_hold holds the programmed extremes.

### 3.5 Reset switch driven from avdd stopped conducting as avdd fell
On a 100 us fall of avdd a 20 um switch driven from avdd is 288 kohm at 1.45 V of gate drive and 5.4 Mohm at 1.35 V at ss_cold, so the clamped nodes stayed 130 mV from vcm.

Fix: half of each switch is driven straight from dvdd. The other half, driven through the shifter from avdd, keeps the filter clamped when dvdd is at 0 V.

### 3.6 Switches closed before ready fell
With the dvdd-driven gates, the switches moved the outputs 2 to 8 ns after ready fell on a loss of avdd.

Fix: slow pull-ups (0.42/8 um) on both switch drivers, so ready falls 46 to 152 ns before the outputs move.

### 3.7 Clamp resistance test lifted the nodes
The pdn bench's 2 uA test current lifted the switch nodes by 1 V through the 1 Mohm stand-in loads and turned the switch off, which read 532 kohm.

Fix: a balanced test current from va_p to ga_n.

## 4 Filter and benches

### 4.1 Centre frequency
With units of 83.42 kohm (361 um) the ac bench gave 9.51 kHz at tt, above the centre of 9.4 kHz that balances the margins at the slow and fast corners.

Fix: units of 365.3 um. The ac bench gave 9.40 kHz at tt on the schematic. Note 4.4 later moved the units to 362.6 um.

### 4.2 Loop gain of the lossy integrator is not minimum-phase
With the input of the lossy integrator's OTA opened, the second integrator closes a positive loop through the damping resistor and the first OTA's output resistance. The return ratio is then negative at DC, and a phase margin anchored at DC could not be read.

Fix: the loop bench anchors the phase a decade below the unity-gain crossing, where the integrator loop dominates, and rejects a record that shows no negative feedback there.

### 4.3 Voltage injection alone overstated the margin
A series voltage injection at the OTA input overstated the integrator loop's phase margin by about 15 degrees in an early sizing (74 against 58 degrees at tt), because the return side of the break is not a low impedance compared with the gate side at a few MHz.

Fix: the loop bench uses Middlebrook's double injection, a series voltage run and a shunt current run at each break.

### 4.4 Integrator A below its window at the fast, high-passive crossing
Run alone, the extracted integrator A gave a characteristic frequency of 6.98 kHz where fast transistors meet high passives at 70 C (a `make crossings` run on the extracted core), under the 7.0 kHz of its row. Its frequency is 1/(2 pi R1 C) and lies about 2% under the filter's -3 dB frequency, whose Q rises with a larger C of integrator A and holds it up. With units of 365.3 um the filter's -3 dB frequency spanned 7.12 to 12.77 kHz at the crossings in the same run, so both could not fit without a shift.

Fix: units of 362.6 um (83.79 kohm at tt) for every resistor of the filter, the OTA's CMFB sense and the bias. In the crossings run committed in crossings/results.md integrator A gives 7.03 to 12.59 kHz and the filter 7.17 to 12.86 kHz, both on the extracted integrator A.

### 4.5 Start-up from avdd reaching 1.62 V is negative
Timed from avdd reaching 1.62 V on a 100 us ramp, the reference current is already within its band (-12.2 to -33.7 us at the five corners), and a lone maximum reads a negative figure as a fault.

Fix: the startup bench lists the figure under as_printed, and its case 1 from the fall of pd stays the worst.

## 5 Drawn core

### 5.1 Vias over the generator's contacts
Magic refused vias placed over the MIM generator's contacts inside a subcell ("can't abut or partially overlap between subcells").

Fix: each MIM unit is flattened into the array before its plate is tapped.

### 5.2 Via2 drawn too wide
A via2 drawn 0.4 um wide in a 0.46 um metal2 line failed via2.4a, because Magic's via2 shape already carries its metal margin.

Fix: via2 drawn at 0.28 um.

### 5.3 Extraction counts metal4 over each MIM plate
Magic counts metal4 over metal3 inside the capm as wiring on top of the device, 44 fF a unit at the generator's full contact, which the plate shields in silicon. With a 55% contact the extracted integrator A lost 2.7% of its characteristic frequency against the schematic, and integ_a_fc read 6.98 kHz at ss_hot against 7.0 kHz.

Fix: a contact strip of 6% of the width down the middle of each unit and a short metal4 stub out to the metal5 tap of its net. The loss against the schematic is 0.7% at tt. A 50% contact had left slivers of the contact under the taps, which Magic's rules refused.

### 5.4 OTA core rules and balance
The first OTA core broke metal1 spacing where a gate strap ran diagonally past a drain column, metal1 minimum area on lone gate contacts of the 0.35 um header, and LU.2 where the second NMOS row had a tap on one side only. Its input wiring also coupled 21 fF from inp to g1 against 9 fF from inn to g2.

Fix: straps start at the contact centre, every multi-finger gate is strapped on both ends, a tap row is added above the second NMOS row, and both pair gates leave downwards with a mirrored track order (10.3 and 9.6 fF).

### 5.5 Supply rejection lost to unbalanced couplings
The worst of eight mismatch samples read 71.0 dB with the schematic integrator A and 66.6 dB with the extracted one (psrr testbench, ss_cold, sample 1). Adding only the extraction's 2.0 fF from avdd to gp to the schematic took it to 69.3 dB, so that coupling alone cost 1.6 dB. The OTA's n-well and its taps reached under the trunk of gp and not under that of gn. The drawn core also loaded g2 with 41 fF to avss against 19 fF on g1, because g2 crossed the whole channel beside outp, and it coupled gp to the CMFB sense net with 49 fF against 32 fF on gn.

Fix: the n-well stops short of both virtual-ground trunks, and each half of the mode switches takes avdd from its own side. The OTA sits on the array's axis, with g1 and g2 side by side on equal tracks between avss shields, and the top-plate buses run in mated pairs between shields. Every coupling between the halves now matches within 0.7 fF. Over 32 samples at ss_cold the worst reads 67.4 dB extracted against 67.6 dB on the schematic in the 10 kHz mode, and 64.8 against 62.7 dB in the 5 kHz mode. The extraction renumbers the devices, so the two netlists draw different mismatch and single samples do not line up.

### 5.6 Added top-plate wires beside the virtual grounds
In the first drawing of the grown array, the metal5 wire of tp ran beside that of gn along every column, and tn beside gp. In the 10 kHz mode tp sits on the output, so the coupling added about 160 fF a side across the integrating capacitor (extraction of integrator A).

Fix: tp and tn swap places in alternate columns, the wire pitch widens to 4.0 um, and the tp/tn buses move away from the gn/gp buses. The extra integrating capacitance in the 10 kHz mode is 134.5 fF against 121.4 fF before the array grew.

### 5.7 A resistor chain of odd length ends on the far side
The planted fault that takes integrator B's R2 to nine units a side was first drawn with the chains still entering from the top, where inp and inn leave the array. Each unit turns the chain from one side of the row to the other, so a chain of nine units ended on the bottom side, where no track of gn or gp runs. The array script then took the end out to a pin at the top edge with a metal1 wire the length of the unit, and LVS found gn and gp each short of a resistor end and two unmatched nets (`signoff extract signoff/integ_b.toml`).

Fix: a chain's end that has no track on its side leaves as a pin at the edge of that side, and a chain of odd length enters from the side opposite its track. The fault's R2 chains enter from below, so LVS matches and the extraction carries the slip. The bottom tracks of integrator B also keep four spare places, so that its output tracks lie below the zero resistors' links as integrator A's do.

## 6 Sequencer

### 6.1 A short fall of bias_ok in the settle count went unseen
A fall of bias_ok between two clock edges closed the clamp at once, but never reached the synchronised bias_seen. In the settle count the clamp was already closed, so nothing kept the loss, the count ran on and the clamp could open one cycle after bias_ok returned instead of a full settle count later. The self-checking sequencer bench found it (seq_sim, Icarus).

Fix: a flip-flop set by the same asynchronous drop as the clamp and cleared in the bias wait. The settle count returns to the wait when it is set, as the active state already did on a closed clamp.

### 6.2 ready and the clamp raced when the filter left operation
On a change of sel_5k while ready was high, the sequencer dropped ready and closed the clamp on one clock edge, and on a fall of bias_ok it did both at once. The clamp reaches the integrators through the power-down network's level shifter and ready reaches its pin through a buffer, two paths of about equal delay. ready fell only 43 ns before an output left 10 mV of its value at ff_cold on a change into the 5 kHz mode, 44 ns on the change back, and 46 and 47 ns with avdd falling over 100 us in the two modes (mode_change and avdd_loss testbenches, extracted integrator A).

Fix: every way out of the settle count or the active state passes a state LEAVE for one clock, so ready falls at least a clock cycle before the clamp closes. On a mode change ready falls on the edge that sees the synchronised pin, the clamp closes on the next edge and mode_5k moves on the edge after. On a fall of bias_ok ready falls at once, and the clamp closes on the second edge after the synchronised fall. hold still acts at once. ready now leads the outputs by about 1 us on a mode change and 3.3 to 4.1 us on a 100 us fall of avdd.

### 6.3 The clamp opened after a fall of bias_ok that the synchroniser had not yet passed
In the first cut of LEAVE, a fall of bias_ok one or two edges before the end of the settle count left bias_seen high on the last edge, so the clamp opened with bias_ok already low and closed again two or three edges later. The sequencer bench found it (seq_sim, Icarus, 40 failures).

Fix: the clamp opens only while lost is clear, as it did before LEAVE. lost is set by the fall itself and also gates the synchroniser's input, so a fall shorter than a clock cycle reaches bias_seen too.

## 7 Model

### 7.1 DC sweeps of the OTA took minutes
With haylet_bias in the deck, every point of a DC sweep fell back to gmin stepping, even where the swept source drove nothing, and one sweep took 2 to 6 minutes.

Fix: the model bench takes the stage transfers from slow ramps in a transient of 600 us, which takes 1.5 s. They matched the DC sweep to 1e-8 relative at the corner tried, and the constant capacitive current of the ramp falls into the offset term that the model drops.

### 7.2 Model bandwidth 2.6% high
A tanh fitted over +-0.3 V of input gave a small-signal gm 2.7% above the slope at the centre, because the input pair is not purely in weak inversion.

Fix: the fit holds the centre slope, taken from a cubic within +-20 mV, and fits only the saturation to the tanh.

### 7.3 Open-loop fit stuck at its bounds
Fitting the OTA's open-loop response up to ten times its unity-gain frequency reached the region above 10 MHz, where higher poles and feedthrough lie outside a two-stage model. The capacitances ran to their bounds and the relative residual was 0.21.

Fix: the fit stops at twice the unity-gain frequency and has the second stage's gate-drain capacitance as a free parameter. The residual is 0.026 at tt, with agreement within 0.05 dB and a few degrees up to 3 MHz.

## 8 5 kHz mode

### 8.1 Level string short of its target
With the five added level units that a doubled string has, bias_ok fell at 1.305 V at ff_cold in the 5 kHz mode (bias_level testbench, schematic). At half current the diodes of the level branch and the overdrive of its mirror lose about 120 mV, more than the 50 to 100 mV that was expected.

Fix: six added units above xlvl_r4 and one below it, each group with its own switch. The fall is 1.353 V at ff_cold, and xlvl_hys shorts two units of the string in the 5 kHz mode, so the hysteresis keeps its voltage.

### 8.2 Benches ended before ready in the 5 kHz mode
The counts take twice their cycles in the 5 kHz mode. The pdn testbench's 330 us run ended before ready, near 480 us, and lost its t_rdy measure, and the avdd loss testbench would have dropped avdd before ready had risen.

Fix: the pdn, avdd_loss and late_avdd testbenches run 200 us longer and the loss comes 200 us later when sel_5k is 1. The wakeup testbench runs 700 us in the mode, long enough for the saturated counts.

### 8.3 Clamped nodes off vcm on a slow loss of avdd in the 5 kHz mode
With avdd falling to 0 V in 100 us, the clamped nodes settled 5.7 to 7.0 mV from vcm at tt, ss_cold and ss_hot in the 5 kHz mode against 2.3 to 4.5 mV in the 10 kHz mode (avdd_loss testbench). Every node carried the same common-mode offset. As avdd falls at 18 mV/us, g1 and g2 follow it and the Miller capacitors draw about 54 nA a side from the first stage, which the common-mode loop must absorb, and at half current it left twice the error. A 200 us fall halved the error, and neither stronger switches nor a higher level for bias_ok moved it.

Fix: a loss boost in haylet_bias. Once bias_ok has been low for about 3 us (ok_late, a starved delay), each output mirror gains a copy of itself, so both OTAs return to their 10 kHz currents while the clamp holds. The delay lets ready fall first, because a boost at once moved an output 21 ns before ready fell. A latch armed once bias_ok and ok_late have both been high keeps the boost off before the first bias_ok.

### 8.4 A time step flipped the boost's latch at start-up
On the slow avdd ramp of the startup testbench in the 5 kHz mode, bias_ok rose only 0.03 us after the current entered its 5% band, against 14.7 us without the boost. ngspice accepted a step across the fast first rise of bias_ok in which the small latch flipped to armed while ok_late was still low, because its nodes hold less charge than the simulator's charge tolerance. The boost then fired for 40 ns and pushed ibias_a from 0.49 to 1.2 uA. With a 2 ns step limit the latch stayed clear. A starved delay on the boost's own gate fixed start-up but delayed the boost by 2.6 us at ss_cold, past the 5 us clamp window, and was dropped.

Fix: the boost sees the latch through held_b, an inverter with a starved pull-down and a gate load, so a set reaches it only microseconds later while a clear reaches it at once. The row startup_after_band_5k holds the margin over 8 mismatch samples at every corner.

### 8.5 Boost copies switched at their drains disturbed ibias_a
The first cut of the loss boost switched each added mirror copy at its drain, through a chain gated by m5_b, bias_ok and the latch. A node inside the chain floated and spilled its charge onto ibias_a as bias_ok rose, and the startup testbench saw the current leave its 5% band in the 5 kHz mode.

Fix: each copy was switched at its source by one gated enable, so its drain never left ibias_a. The boost has since left the bias (8.6).

### 8.6 The loss boost moved into the sequencer
The boost of 8.3 to 8.5 rested on a starved delay, a latch and four switched mirror copies inside haylet_bias, raised the worst power-down current from 1.96 to 4.71 nA, and would have to be drawn with the bias. The sequencer knows when bias_ok falls and can return both OTAs to their 10 kHz currents by holding mode_5k low once the clamp has closed, in clock edges that its bench checks. With that alone the worst clamped node settled 5.91 mV from vcm at ss_cold in the 5 kHz mode (avdd_loss testbench, 100 us fall, extracted integrator A), against 3.47 mV at tt and 2.97 mV at ff_cold. bias_ok fell at 1.398 V there, the clamp closed four clock edges later at 1.336 V and the OTAs took their full current one edge after that, so the 5 us window ended near 1.26 V, where the OTAs have little headroom left. In the 10 kHz mode the same order gave 4.06 mV at ss_cold, with bias_ok falling at 1.463 V.

Fix: the level string carries eight added units above xlvl_r4 in the 5 kHz mode instead of six, which puts the mode's levels where the 10 kHz mode has them. bias_ok then falls at 1.446 V and the worst node settles 4.82 mV from vcm at ss_cold. Nine units gave 4.14 mV, but bias_ok rose at up to 1.619 V over 8 mismatch samples at ss_cold, so eight were kept (1.593 V there), and the rise under mismatch in the mode became a row. The boost's devices left haylet_bias.

### 8.7 The return to half current cycles with bias_ok near its rise level
At slow transistors, 0 C and low passives (crossing x_slow_low_cold, 1.62 V) bias_ok rises at 1.590 V in the 10 kHz mode and 1.575 V in the 5 kHz mode, against 1.540 and 1.534 V at ss_cold (bias_level testbench). A change into the 5 kHz mode there never ends (mode_change testbench, extracted integrator A). bias_ok falls 0.5 us after mode_5k rises, the sequencer holds mode_5k low, bias_ok is high again 2 us later and the mode returns, so mode_5k rose 78 times in the 700 us after the step and ready stayed low. The change back into the 10 kHz mode is clean. In a brown-out at fast, hot transistors on the low supply (x_fast_hot_low_supply), with avdd returning from 1.0 V over 1 ms, bias_ok rose at 1.48 V and the same cycle ran while avdd rose from 1.49 to 1.56 V. mode_5k rose 15 times in 126 us, and the last return held only because avdd had risen meanwhile (brownout_ramp testbench of the crossings). The rows of that case are met, and only the count of returns shows the cycle. With mismatch, sample 6 of 8 puts the rise above 1.62 V at x_slow_low_cold in both modes, and bias_ok never rises (startup and bias_level testbenches).

With the bias and two OTAs alone and the mode left at 5 kHz, the step to half current took bias_ok below avdd/2 for 2.0 us at x_slow_low_cold and 1.62 V, for 0.4 us at x_fast_hot_low_supply and 1.56 V, and for 2.4 us there at 1.50 V. It did not at 1.70 or 1.80 V at x_slow_low_cold, at 1.62 V at x_fast_hot_low_supply, or at 1.62 V at ss_cold. The step pulls the flag down whenever avdd lies less than about 0.1 V above the rise level, and the eight added level units of 8.6 leave only 30 to 45 mV at x_slow_low_cold.

Fix: not yet made. It belongs in haylet_bias, whose flag must ride through the step to half current or whose levels must sit lower at that crossing, without losing the clamp error that 8.6 bought. The rows mode_change_returns_5k and brownout_ramp_returns_5k of the crossings configuration hold the mode to one return, and the crossings results list these cases as misses. The same cause keeps the filter from waking at fs transistors with avdd at 1.62 V, which no corner, crossing or bench runs (Haylet datasheet, section 12).

### 8.8 The 5 kHz mode's phase margin fell under the target with integrator B extracted
With one Miller zero resistor unit in both modes, the loop bench gave a differential margin of 61.9 degrees at ff_hot in the 5 kHz mode with integrator B from its schematic, and 56.3 degrees once integrator B ran from its extraction: the row's 45 degrees held, the 60 degrees that the plan targets did not. Rz does not scale with the current, so the zero 1/(2 pi Cc (Rz - 1/gm2)) moved up while the crossover halved.

Fix: Rz gained a second unit of equal length in series, shorted by a transmission gate (xsz1n and xsz1p in haylet_ota) in the 10 kHz mode, so that the zero scales with gm2 as the current halves. On the first drawing of the four units and their switches, the metal3 risers of the joins between the two units of each half ran beside the OTA's avdd trunk on one side only and took 5.5 fF more of avdd on one side than the other. They now rise over the middle of the guard ring, where both see the same neighbours. With both integrators extracted the margin reads 69.1 degrees at ff_hot and 70.1 at ff_cold in the 5 kHz mode (loop testbench). The worst rejection from avdd over eight mismatch samples then read 68.3 dB in the 10 kHz mode and 63.7 dB in the 5 kHz mode (ss_cold, sample 3, clean-clone CI of commit ebff448), against 67.3 and 66.6 dB (ss_cold, sample 7) in the clean-clone CI of commit fc636fa with integrator A alone extracted. The 5 kHz mode lost 2.9 dB and stays above the 60 dB goal; whether integrator B's extraction or the second zero resistor unit, in circuit only in that mode, took it has not been isolated.

### 8.9 The clamp opened before the OTAs had recovered at ss_cold once the zero resistor switch was drawn
The first clean-clone CI run with both integrators extracted and the zero resistor switch drawn (commit 3abb857) missed clamp_hold and counts_clamp_hold: at ss_cold in the 10 kHz mode a clamped node sat 55.96 mV from vcm over the last 5 us before the clamp opened, at the default counts and at a settle_count of 0, while a settle_count of 255 gave 1.74 mV. When the bias starts, the OTA sinks turn on while g1 and g2 still sit at avdd, so the follower nodes collapse to about 0.23 V, the input pairs are cut off, and the outputs climb back only as fast as the bleed current slews the Miller capacitors (section 3.4). The same wakeup run on commit 784cc4e, before the switch, bottomed out 35 mV higher and was back by 28 us; with the switch it was back by 32 us, and the 16-cycle hold opened the clamp at 33.5 us, so the 5 us window began on the recovering edge. The hold had left about 1 us of margin before the change.

Fix: the settle count saturates to 24 cycles at least, and the ready count to 226 at most, so both counts still add up to 250 cycles at most and the longest wake-up at the counts' extremes is unchanged. The same run then gave 1.74 mV at the default counts (signoff sim of the wakeup bench at ss_cold, before the diode change of 8.10), and the default wake-up grew by 8 us in the 10 kHz mode and 16 us in the 5 kHz mode. In the clean-clone CI of commit ebff448, with the wider CMFB diodes of 8.10 as well, clamp_hold read 0.81 mV at ss_cold and 2.98 mV at worst (ff_hot), and counts_clamp_hold 0.81 mV at worst.

### 8.10 Clamped nodes 5.7 mV from vcm on a slow loss of avdd with integrator B extracted
The same CI run missed avdd_loss_clamp_slow: with avdd falling in 100 us, the clamped nodes settled 5.73 mV from vcm at ss_hot and 5.20 mV at ss_cold in the 10 kHz mode, against 4.65 mV in the CI of commit fc636fa, with integrator A alone extracted. The same run on commit 784cc4e gave 5.59 mV at ss_hot, so integrator B's extraction took about 0.9 mV of it and the zero resistor switch 0.14 mV. Every node carried the same offset: -2.0 mV of static common-mode offset at 1.62 V, and -3.7 mV more while avdd falls, as g1, g2 and cmfb follow avdd and their capacitances draw current that the common-mode loop must make up. Doubling every OTA current in the extracted netlists (a trial, at twice the active current) left 4.9 mV, and doubling the error amplifier's tail alone moved the common mode by -92 mV, so the static offset, set by the ratio of the loads to the CMFB diodes, was the lever.

Fix: the CMFB diodes xd1 and xd2 widened from 6.1 to 6.25 um, which lowers the loads' share of the diode current and lifts the output common mode by about 2.5 mV at ss_hot and 3 mV at ff_hot. Settled after wake-up it then lies 0.35 to 2.97 mV above vcm over the five corners in the 10 kHz mode and -0.65 to +1.65 mV from it in the 5 kHz mode (voc_offset_mv of the wakeup bench, clean-clone CI of commit 9a0387b). A width of 6.3 um left 2.61 mV at ss_hot on the fall but lifted the common mode at ff_hot to 3.96 mV above vcm, which clamp_hold reads as 3.97 mV, so 6.25 um was kept: 3.39 mV at ss_hot on the fall and 2.98 mV at ff_hot for clamp_hold (signoff sim of the avdd_loss and wakeup benches on both extracted integrators, redrawn with each width). In the clean-clone CI of commit ebff448 avdd_loss_clamp_slow read 3.67 mV at worst (ss_cold) and its row in the 5 kHz mode 3.37 mV.

With the common mode nearer vcm, a clamped node at tt in the 5 kHz mode rests 0.06 mV from it, and signoff took that figure, under a hundredth of the 5 mV limit, for one printed in the wrong unit and left clamp_hold_5k unmeasured (`make plots`). The wakeup bench now declares clamp_err_mv as printed in mV, as the avdd_loss bench already did.

### 8.11 CI over its 30 minutes once both integrators were extracted
The same CI run took 31 min 15 s wall and 159 min 33 s CPU on 8 cores, against the budget of 30 minutes and 200 CPU-minutes. Integrator B's extraction roughly doubled the time of the five long transient benches (function 14.8 to 24.2 min, wakeup 11.9 to 27.6, mode_change 9.0 to 18.4, thd 8.9 to 16.3, avdd_loss 15.2 to 32.1, summed over their runs), and the filter's configuration ran on 6 cores while the configurations of both drawn blocks, one core each, ended after 31 s and left two cores idle for 30 minutes.

Fix: the filter's configuration takes every core, and each drawn block's configuration one core more for its first half minute.
