# Haylet design failures

Each note gives a failure met while the first transistor-level cut was built, its cause and its fix. Every figure comes from a schematic simulation at the corner named. Where a committed bench gave it, the note names that bench. The others come from scratch decks run once while the block was designed, and those decks are not kept.

## 1 OTA

### 1.1 Latch with both outputs at 0 V
The first OTA, with fixed-bias PMOS loads, found an operating point with both outputs and both inputs at 0 V. The input pair was off, the loads pulled the first-stage outputs to avdd and the second stage was off. The state is stable because the integrator's resistors carry the output common mode back to the inputs at DC.

Fix: all of the first-stage load current is under the CMFB net, and two long bleed devices (1/16 um) pull the first-stage outputs low whenever the pair is off. A start with every node at 0 V now reaches the operating point within 20 us at tt, ss_cold and ff_hot.

### 1.2 First-stage loads in triode at ff_hot
The drain-source voltage of a first-stage load equals the source-gate voltage of the weak-inversion LVT second stage, only 0.30 V at ff_hot. Loads of 9/8 um left saturation there and the DC gain fell to 59 dB.

Fix: loads of 12/3 um (saturation voltage near 0.17 V), longer second-stage devices and 4 um sinks. The ota bench gives 69.4 dB at ff_hot.

### 1.3 Common-mode loop with a right-half-plane pole
The output common mode reaches the inputs through the 20 pF integrating capacitors, and the output conductance of the tail turned that path into a positive loop. With the CMFB loop opened the response had a right-half-plane pole near 5 to 15 kHz, and the phase margin read 20 to 34 degrees.

Fix: an LVT cascode on the tail, gated from ibias, removes the pole. A 1 pF sense bypass and a lower error-pair gm then gave 78 to 90 degrees in a scratch deck of the OTA alone. In the filter, the loop bench gives 79.9 to 87.2 degrees over the five corners (signoff run of 2026-12-24).

### 1.4 Power-down leakage of 88 nA
With pd high the wide LVT second stage leaked 88 nA at ff_hot with its gates at avdd.

Fix: a standard-threshold PMOS header gated by pd. The leakage is 0.12 nA at ff_hot.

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

### 2.5 Junction leak in power-down
Pull-ups on the headroom node forward-biased the replica's drain junction into its well, which sits on the cascode node. That drew 12 uA with pd high at tt.

Fix: the pull-ups were removed, since the node never needs to rise above the cascode node.

## 3 Power-down network

### 3.1 bias_en shifter kept the filter on without dvdd
A PMOS gated by the other supply was meant to pull the on-side node low once dvdd was gone. It could only pull that node to 1.15 to 1.4 V, a PMOS threshold above ground, which does not turn the cross-coupled PMOS on. With dvdd at 0 V the latch stayed on and the filter drew 5 to 10 uA at tt.

Fix: a weak default pull-up (two 0.42/20 um PMOS in series) on the power-down side of each shifter, with an NMOS keeper. No PMOS gate sees the other supply any longer. The supply_order bench holds the result at every corner, from both initial states of each latch.

### 3.2 vcm driven while avdd is off
With vcm held at 0.9 V through 100 ohm and avdd at 0 V, the wells of the clamp switches' PMOS devices, which sit on avdd, are forward-biased and about 400 uA flowed at tt in a scratch run. This is not mended in the macro. vcm must be absent whenever avdd is, as it is when the ADC's reference buffer runs from avdd, and the benches keep to that rule.

## 4 Filter and benches

### 4.1 Centre frequency
With units of 83.42 kohm (361 um) the ac bench gave 9.51 kHz at tt, above the centre of 9.4 kHz that balances the margins at the slow and fast corners.

Fix: units of 365.3 um. The ac bench gives 9.40 kHz at tt.

### 4.2 Loop gain of the lossy integrator is not minimum-phase
With the input of the lossy integrator's OTA opened, the second integrator closes a positive loop through the damping resistor and the first OTA's output resistance. The return ratio is then negative at DC, and a phase margin anchored at DC could not be read.

Fix: the loop bench anchors the phase a decade below the unity-gain crossing, where the integrator loop dominates, and rejects a record that shows no negative feedback there.

### 4.3 Voltage injection alone overstated the margin
A series voltage injection at the OTA input overstated the integrator loop's phase margin by about 15 degrees in an early sizing (74 against 58 degrees at tt), because the return side of the break is not a low impedance compared with the gate side at a few MHz.

Fix: the loop bench uses Middlebrook's double injection, a series voltage run and a shunt current run at each break.
