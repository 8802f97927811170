# Second review of the multiplier plan

The multiplier is not built yet. A second review of the hingecells architecture raised five cases against its plan, and this study checks each one with the shortest ngspice run that decides it. Each run is one device or a small sub-circuit at one corner, on the SKY130 models under PDK_ROOT.

You make every figure with one command from the top of the repository.

    .venv/bin/python studies/second_review/run.py

The driver fills the deck templates in this folder with the models of each corner, runs `ngspice -b` on each in a temporary folder, and writes results.md. It stops with a non-zero exit when ngspice fails, reports an error or leaves a figure unprinted. The mismatch samples use `.option seed=1`, and two runs give identical results. The whole study takes a few seconds.

| deck | what it simulates | cases |
|---|---|---|
| mirror_mismatch.sp | 40 copies of a 1:1 nfet_01v8 80/2 mirror at 27 uA, section tt_mm | 1 |
| pair_capacitance.sp | one pfet_01v8 400/8 at 2.5 uA with its gate at 0.3 V, at tt | 2 |
| resistor_temperature.sp | a constant and a voltage-dependent resistor on one model with tc1, at 25 C and 85 C | 3, 4 |
| resistor_corner.sp | one res_xhigh_po_0p35 of about 20 kOhm holding 0.3 vdd, at five corners | 3, 4 |
| triode_gate.sp | one nfet_01v8 0.5/14 triode unit with its gate at vdd and 50 mV below | 5 |

The kit pairs its resistor and capacitor corners with typical transistors only. The driver therefore takes a transistor section of sky130.lib.spice and swaps in the passive files of the corner.

## Case 1: mismatch between the class-AB half-cycles

The case says that mirror mismatch gives the two half-cycles different gains, and that the resulting second harmonic breaks the THD limit. You simulate 40 independent 1:1 mirrors of 80/2 nfet_01v8 devices in one deck at tt_mm, each carrying 27 uA with its copy drain held at the diode voltage. The driver then computes the harmonics of a sampled sine whose positive half has a gain of 1 + D/2 and whose negative half has 1 - D/2.

| figure | claim | simulated |
|---|---|---|
| threshold sigma a device | 0.3 mV | 0.261 mV |
| gm/Id at 27 uA | 15 /V | 19.15 /V |
| copy gain sigma a mirror | 0.6 % | 0.693 % |
| sigma of D over 4 mirrors a half-cycle | 1.8 % | 1.96 % |
| H2/H1 divided by D | 0.21 | 0.2122, which is 2/(3 pi) |
| H2 at one sigma | -48 dB | -47.6 dB |

The claim's lower gm/Id and higher threshold sigma roughly cancel, and the 0.21 D rule is exact for the step model. Meeting the -64 dB THD budget at one sigma needs a mirror sigma of 0.105 %, which takes about 6,900 um2 a device at this current. The pfet halves were not simulated, and the kit's pfet_01v8 threshold coefficient (5.856 mV um against 3.356 for the nfet) makes them worse. The locked THD row runs at nominal devices, so sign-off does not see this.

**Verdict: holds.**

## Case 2: gate capacitance of OTA C's input pair

The case says that the noise-sized 400/8 pfet pair of OTA C loads s2 with far more capacitance than its phase margin allows. You take one pfet_01v8 w=400 l=8 at 2.5 uA with its gate at 0.3 V at tt, once with its well at vdd and once with its well at its source. A third copy in strong inversion gives the oxide capacitance.

| figure | claim | simulated |
|---|---|---|
| oxide capacitance (cgg in strong inversion) | 26 pF | 24.0 pF |
| cgg at the bias, well at vdd | about 5 pF | 11.1 pF |
| input capacitance of one gate of the pair | not stated | 5.7 pF (well at source) to 6.5 pF (well at vdd) |
| plan limit on C_s2 at 30 uS and 7.3 MHz | below 0.7 pF | 0.654 pF |

The source settles at 1.40 V, just below threshold, so the device is not deep in weak inversion and its capacitance is twice the claim. One gate of the pair alone loads s2 with 8.7 times the plan's limit. With that load, a 30 uS pair allows a crossover of only 0.83 MHz, and a one-pole loop then has a gain of about 830 at 1 kHz, below the 1000 that R14 requires.

**Verdict: holds.** The capacitance is larger than the case states, so the conflict is stronger.

## Case 3: the binding peak current at the corner crossings

The case says that the crossing ss, 85 C, 1.62 V with low resistors carries a much larger peak current than ss_hot, while the crossings only run the shortest bench. You hold 0.3 vdd across one res_xhigh_po_0p35 of l = 2.74 um (19.98 kOhm at tt) and read its current at each corner.

| figure | claim | ngspice | kit tc by hand |
|---|---|---|---|
| peak current at ss_hot, high resistors | 21 uA | 21.2 uA | 24.8 uA |
| peak current at ss, 85 C, 1.62 V, low resistors | 28.5 uA | 28.6 uA | 32.9 uA |
| ratio of the two | 1.36 | 1.35 | 1.32 |
| saturation margin of arrays sized for 1.5 x 28.6 uA | 1.5 | 1.50 | 1.30 |

The ngspice figures match the claim. resistor_temperature.sp shows a hazard behind them. ngspice drops a model's tc1 and tc2 when the resistor's value depends on a node voltage, and the kit's res_xhigh_po body is written that way, so in ngspice this resistor has no temperature coefficient at all. The kit's model states tc1 = -1.47e-3 - 5e-7 rs (about -2.5e-3 /K) with tnom = 25 C. The last column applies that coefficient to the whole resistor by hand, which errs by about 0.2 % at most because the heads keep their own smaller coefficient. With it, the peak at the binding crossing is 15 % above the figure that R17 sized the arrays for. The same gap appears in the plan itself, because the architecture runs only the shortest bench at the crossings while R17 names the dc and thd benches there.

**Verdict: holds.** In ngspice the figures are exact, and with the kit's temperature coefficient both peaks are higher.

## Case 4: vout loaded by the next block's R1

The case says that OTA D must carry the current of R2 and of the next block's R1, and that no bench applies that load. The bench table and the locked limits load vout with 2 pF only, so the gap in the benches is read from the documents and not simulated. The currents come from the same resistor runs as case 3.

| figure | claim | ngspice | kit tc by hand |
|---|---|---|---|
| R1 at ff_cold, low resistors | 17 kOhm | 17.0 kOhm | 19.7 kOhm |
| peak current in R2 at ff_cold | 35 uA | 35.0 uA | 30.1 uA |
| OTA D peak current at ff_cold, R2 and the next R1 | 70 uA | 70.0 uA | 60.2 uA |
| OTA D peak current at ff, 85 C, 1.98 V, low resistors | not stated | 70.0 uA | 80.4 uA |

In ngspice ff_cold is the worst case at 70 uA. With the kit's temperature coefficient the worst case moves to 85 C and 1.98 V with low resistors, where OTA D must source 80 uA. That crossing is inside the supply and temperature ranges but is not among the listed crossings.

**Verdict: holds.** The worst case is at 85 C, not at ff_cold, once the resistor's temperature coefficient is counted.

## Case 5: weight inputs driving the M2 gates directly

The case says that an M2 unit whose gate sits 50 mV below vdd loses about 8 % of its conductance at ss, 85 C, 1.62 V. You bias one nfet_01v8 w=0.5 l=14 with its source at 0.3 V, its drain at 0.35 V and its bulk at 0 V, and compare its conductance with the gate at vdd and 50 mV below.

| corner | claim | change of conductance | change per mV |
|---|---|---|---|
| ss_hot (ss, 1.62 V, 85 C) | about -8 % | -6.39 % | -0.128 % |
| tt (1.8 V, 27 C) | not stated | -5.08 % | -0.102 % |

The loss is smaller than the case states but still thirty times the 0.002 that the budget gives the divider ratio. To hold that share at w = 31/31, an on unit's gate may sit at most 1.6 mV below the M1 gates at ss_hot.

**Verdict: partly holds.** The effect is real and breaks the slope budget, but it is 6.4 % and not 8 %.

## What was not run

No multiplier, conveyor or OTA netlist exists, so no case was checked on the block. The class-AB mirror, its pfet half and its cascodes were not simulated, and neither was the loop of OTA C. The cascode, mirror and array capacitances at s2 come on top of the pair's capacitance and were not measured. The resistor's temperature correction is arithmetic on the kit's stated coefficients, not a simulation of the resistor with them.
