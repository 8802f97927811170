# Multiplier: topology, sizes and budget

The multiplier is not drawn yet. This page gives you the conveyor topology that the budget chose, the sizes that the OTA, conveyor and layout parts draw from, the budget's figures, and the rules that the build must follow beyond the hingecells architecture.

The budget is sympy code in hingecells/analysis. It reads the device data in hingecells/analysis/devices.json, which `.venv/bin/python studies/devices/run.py` writes from ngspice runs of single devices at every corner, and the sizes in hingecells/blocks/sizing.py, the one sizing source that later parts import. You print it with

    make budget

which prints every row at every corner of signoff/multiplier.toml for each candidate, first with the resistors as signoff simulates them and then with the kit's temperature coefficients applied (see the last section), with limits and margins. It exits non-zero when the device data is missing or garbled. Every figure on this page comes from that command unless it names another.

## Topology

The budget compares four candidates on every row. Each keeps the divider (31 units of 0.5/14 in M1, unit_array as signed off), R1 and R2 of res_xhigh_po_5p73, vlo = 0.30 V and the four OTAs of the plan.

| candidate | conveyors | OTA C reference |
|---|---|---|
| cascoded (chosen) | class-AB, the drawn mirror_class_ab: nfet 16 x 10/2 and pfet 12 x 10/2 under cascodes of 32 x 10/1 and 12 x 10/1 | s1 |
| strong | class-AB with longer copies, nfet 32 x 10/4 and pfet 10 x 10/10, in strong inversion where the headroom allows | s1 |
| class_a | class-A, one device a branch biased at 1.1 times the largest peak, R1 raised to 740 kOhm so that the bias fits the current row | s1 |
| cascoded_vlo | as cascoded | vlo |

Each row's worst figure over the four corners and both resistor treatments, where x marks a miss. area is a stretch row and gates nothing.

| row | limit | cascoded | strong | class_a | cascoded_vlo |
|---|---|---|---|---|---|
| quiescent_current | <= 30 uA | 29 | 29 | 29.77 | 29 |
| noise | <= 60 uV | 57.16 | 56.62 | 1730 x | 140.2 x |
| slope_error | <= 0.01 | 0.00698 | 0.00779 | 0.00491 | 0.00698 |
| thd | <= -60 dB | -55.12 x | -49.12 x | -44.27 x | -55.12 x |
| thd_mismatch | <= -60 dB | -38.67 x | -42.9 x | -44.27 x | -38.67 x |
| offset | <= 10 mV | 1.385 | 0.6838 | 44.19 x | 1.385 |
| phase_margin | >= 45 deg | 56.32 | 53.18 | 0.7324 x | 56.32 |
| loop_gain_c | >= 1000 | 308.3 x | 94.14 x | 189.7 x | 308.3 x |
| saturation_margin | >= 1.5 | 1.652 | 1.652 | 51.71 | 1.652 |
| lowest_vd | >= 0.05 V | 0.1066 | 0.1066 | 0.293 | 0.1066 |
| vlo_window | >= 0 mV | 32.59 | 32.59 | 32.59 | 32.59 |
| peak_input | <= 30 uA | 29.57 | 29.57 | 0.9445 | 29.57 |
| copy_drive | >= 1 | 14.87 | 2.336 | 465.4 | 14.87 |
| ota_b_peak | <= 80 uA | 59.13 | 59.13 | 1.889 | 59.13 |
| ota_d_peak | <= 80 uA | 59.14 | 59.14 | 1.896 | 59.14 |
| ota_headroom | >= 0.05 V | 0.09074 | 0.09074 | 0.09074 | 0.09074 |
| area (stretch) | <= 20000 um2 | 85400 x | 178000 x | 109000 x | 85400 x |

You choose the cascoded class-AB conveyors with OTA C referenced to s1, for these reasons.

- It misses the fewest rows, three, and every candidate misses all three.
- It meets noise and quiescent current together, at 57.2 uV and 29 uA. class_a cannot, because a bias of the peak current fits the current row only with R1 near 740 kOhm, whose thermal noise alone is several times the noise row.
- It comes nearest to thd, at -55.1 dB against -60 dB. strong reads -49.1 dB, because its larger copies put more gate capacitance on OTA A and OTA C, which lowers their gain at the harmonics' frequencies.
- Referring OTA C to vlo puts OTA B's noise into the input through R1/Ron1, which more than doubles the noise.
- Its input conveyor is the cell that Release 0.1 drew and signed off. The output conveyor needs a straight-only variant of the same generator, without the inverting copy and the switches, because a 5/0.5 transmission gate into y at vcm conducts neither way at ss, -40 C, 1.62 V (see the review in doc/design_review.rst).

No candidate meets thd_mismatch. A class-AB conveyor passes the two half-cycles through different copies, so the copies' mismatch becomes a gain difference D between them. For the chosen sizes D has a sigma of 1.9 %, while the row needs about 0.155 % (design review R21). strong reaches 0.72 % with four times the nfet and the pfet gate area. class_a has no half-cycle mismatch, but its systematic distortion alone reads -50.0 dB, because a class-A device's gate drive bends far more over the signal than a class-AB pair's. This is the first recorded attempt at thd_mismatch. The best figure is -50.0 dB (class_a), the best class-AB figure -45.4 dB (strong), and the chosen topology reads -39.5 dB. With the budget's present gate-drive and D terms (next paragraph and the transistor-level check), `make budget` reads -44.3 dB for class_a, -42.9 dB for strong and -38.7 dB for the chosen topology.

No candidate meets thd now. An earlier version of the budget divided every harmonic of the pair's gate drive by OTA A's and OTA C's gain at 1 kHz and read -65.6 dB for the chosen topology. Each harmonic needs its error at its own frequency, where the compensated first stage has k times less gain, so the gate drive of OTA A alone reads -57.6 to -65.1 dB over the corners and the row -55.1 dB at ss_hot_low_res. The row needs more gain at 3 kHz to 9 kHz in OTA A, or a larger rest current, which flattens the asinh drive. The OTA part decides between them.

No candidate meets loop_gain_c either. OTA C drives the gates of the output conveyor's pair, whose transconductance at rest against Ron2 gives a second-stage gain of only 0.14 to 0.31 at code 011111, and the gate capacitance sets a pole near 1 kHz in OTA C's single stage. The output conveyor therefore rests at 1 uA a device instead of 0.5 uA, which doubles the figure to 308 at ff_cold, against 1000. A two-stage OTA C with a gain-bandwidth of about 7 MHz would reach it, and the OTA part must budget that stage. This is the first recorded attempt at loop_gain_c.

## Sizes

hingecells/blocks/sizing.py holds these sizes as `chosen()`. The OTA figures are allocations that the OTA part must meet, not yet designs: the first-stage gain, the output stage's transconductance, the compensation and the current.

| block | size |
|---|---|
| R1, R2 | res_xhigh_po_5p73, l = 67 um: 23.6 kOhm at tt as simulated, 20.1 kOhm at ff_cold |
| divider | unit nfet_01v8 0.5/14, M1 of 31 units, M2 of 1 to 16 (unit_array) |
| vlo | 0.30 V, inside a window of 0.229 V to 0.333 V |
| input conveyor | mirror_class_ab, 0.5 uA a device at rest, both branches |
| output conveyor | the same devices in a straight-only variant, no inverting copy and no switches, 1.0 uA a device at rest |
| OTA A | nfet pair 40 x 10/8 at 1.25 uA a side, pfet loads 4 x 10/8 over 40 kOhm, 3.5 uA, first-stage gain 1000, 10 pF from x by cascode compensation |
| OTA B | pfet pair 2 x 10/2 at 1 uA a side, nfet loads 2 x 10/8 over 100 kOhm, 5 uA, first-stage gain 300, class-AB output of nfet 4 x 10/1 and pfet 8 x 10/1 at 2 uA, rated for 80 uA, 6 pF Miller |
| OTA C | pfet pair 40 x 10/8 at 2.5 uA a side, nfet loads 2 x 10/8 over 200 kOhm, 6.5 uA, first-stage gain 3000, cascode compensation of 1 pF, 20 pF while b4, b3 and b2 are low |
| OTA D | nfet pair 40 x 10/8 at 1.25 uA a side, pfet loads 4 x 10/8 over 40 kOhm, 3.5 uA, first-stage gain 1000, class-AB output as OTA B's at 1 uA, rated for 80 uA, 8 pF Miller |
| bias | 2 uA for ibias and vlo, 2 uA for the cascode bias of both conveyors |

The budget reads the output stages' transconductance from the device data at their rest current (37 to 51 uS for OTA D, 72 to 100 uS for OTA B). The loads sit over source resistors because the kit's noise model gives a load device of the pair's current a noise near the pair's own. Each load stack is held to the headroom of its pair by row ota_headroom, at every corner and at ss, -40 C, 1.62 V.

## Figures of the chosen topology

Each row's worst figure over tt, ss_hot, ff_cold and ss_hot_low_res, with the resistors as simulated and with the kit's coefficients applied.

| row | limit | figure | where | verdict |
|---|---|---|---|---|
| quiescent_current | <= 30 uA | 29 uA | every corner | met |
| noise | <= 60 uV | 57.16 uV | ff_cold, silicon | met |
| slope_error | <= 0.01 | 0.00698 | ss_hot_low_res, silicon | met |
| thd | <= -60 dB | -55.12 dB | ss_hot_low_res, silicon | missed |
| thd_mismatch | <= -60 dB | -38.67 dB | ss_hot, simulated | missed |
| offset | <= 10 mV | 1.385 mV | ss_hot, simulated | met |
| phase_margin | >= 45 deg | 56.32 deg | ff_cold, silicon, OTA D | met |
| loop_gain_c | >= 1000 | 308.3 | ff_cold | missed |
| saturation_margin | >= 1.5 | 1.652 | ss_hot_low_res, silicon | met |
| lowest_vd | >= 0.05 V | 0.1066 V | ss_hot_low_res, silicon | met |
| vlo_window | >= 0 mV | 32.59 mV | the two crossings | met |
| peak_input | <= 30 uA | 29.57 uA | ff_cold, simulated | met |
| copy_drive | >= 1 | 14.87 | ss_cold | met |
| ota_b_peak | <= 80 uA | 59.13 uA | ff_cold, simulated | met |
| ota_d_peak | <= 80 uA | 59.14 uA | ff_cold, simulated | met |
| ota_headroom | >= 0.05 V | 0.0907 V | ss_cold, OTA A and OTA D | met |
| area (stretch) | <= 20000 um2 | 85400 um2 | drawn and gate area | missed |

## How each row is computed

| row | expression |
|---|---|
| quiescent_current | the sum of the bias, the four OTAs and the conveyors' stacks at their rest current |
| noise | R1 and R2 at 4kTR, M1 and M2 each at 4kT R1^2/Ron1, every conveyor device's drain noise times R1^2, OTA A and OTA D at gain 1, OTA C at gain R1/Ron1, OTA B at zero to first order and through j w dC R1 with dC = 0.2 pF to second order, all integrated from 10 Hz to 100 kHz from the device data's white and flicker fits |
| slope_error | the divider's signed-off residual (the worst code of hingecells/analysis/array.json over 31, 0.0057 LSB at ff_cold), each conveyor's mean gain error over both half-cycles (see thd), and 1/T at DC of the loops of OTA A, C and D |
| thd | the step model 0.217 D of the path's systematic half-cycle difference D, plus the harmonics of the pair's gate drive (n kT/q asinh(i / 2 Iq)), each over OTA A's or OTA C's gain at that harmonic's own frequency and times the admittance of the loop's node there, all in phase. Each conveyor's gain on a half-cycle is the least-squares slope over 21 currents from 0 to the peak, with each copy error read from the measured cascoded stage curves of the device data at the mirror's node voltages. The input conveyor's positive half is its nfet path and the output conveyor's its pfet path, so their systematic errors largely cancel |
| thd_mismatch | as thd with D raised by 2.38 sigma of D, the median of the worst of 40 normal samples, and sigma of D from the copies' measured sigma at the peak over both conveyors' eight copies |
| offset | the mean and 3 sigma of OTA D's pair and of the output conveyor's rest-current mismatch through R2, from the mismatch data at tt |
| phase_margin | each loop as two stages (the OTA's first stage into its high-impedance node, then the OTA's output stage or the conveyor pair into the loop node) with extra poles, at codes 000000, 000001 and 011111, at rest and at the peak, solved numerically; the worst of OTA A at x, OTA B at s1 with the pole of Ron1 and C_s1, OTA C at s2 and OTA D at y with the pole of R2 and C_y |
| loop_gain_c | the magnitude of OTA C's loop at 1 kHz at code 011111 at rest |
| saturation_margin, lowest_vd | M1's current curve from the device data at vlo, against the peak current 0.3 vdd / R1 |
| vlo_window | the top where OTA C's pair (gates at vlo plus OTA B's offset at 3 sigma) or OTA B's pair leaves its tail 0.10 V at ss, -40 C, 1.62 V, the bottom where d falls to 0.05 V at ss_hot_low_res with the silicon resistors |
| peak_input | 0.3 vdd / R1, against the 30 uA rating of mirror_class_ab |
| copy_drive | each copy's current at ss, -40 C, 1.62 V with its gate 0.10 V from the rail, over the peak there (design review R19) |
| ota_b_peak, ota_d_peak | (1 + w) times the peak at w = 1 for OTA B, and the current of R2, the next R1 and 2 pF for OTA D |
| ota_headroom | each input pair's drain-source voltage beyond its vdsat, with its gates at vlo or vcm and its loads' vgs and source-resistor drop from the data |
| area (stretch) | the drawn unit_array and mirror_class_ab (scaled by gate area for other conveyors), the OTAs' pairs and loads, MOS capacitors at 8.4 fF/um2, and the resistors |

The budget leaves out junction capacitance and leakage (the device data has no drain areas), the M2 leakage term of the offset row, and the noise of the cascode bias, which the cascodes degenerate.

## Transistor-level check

studies/conveyor simulates the chosen signal path at w = 1 with both conveyors at transistor level, R1, R2 and the next R1 of res_xhigh_po_5p73, the drawn unit_array, and behavioural OTAs. The input conveyor is the drawn mirror_class_ab at 0.5 uA a device. The output conveyor is mirror_straight, the straight-only variant that the study derives from the drawn netlist, at 1.0 uA a device, as the sizes choose. You run it with `.venv/bin/python studies/conveyor/run.py`, which took 19.5 minutes in the run recorded there and writes studies/conveyor/results.md. It compares each figure with `hingecells.analysis.check_figures`, which it gives its own behavioural OTA A and OTA C (a gain of 1e4 and 5 nF at the loop's node), and a figure agrees when its ratio lies from 0.6 to 1.6 with the same sign, or the lowest v(d) within 20 mV. results.md holds every verdict.

| figure | simulated | budget | verdict |
|---|---|---|---|
| D of the input conveyor, tt / ss_hot / ff_cold / ss_hot_low_res | +0.036 / +0.027 / +0.062 / +0.040 % | +0.036 / +0.021 / +0.060 / +0.025 % | agrees at every corner |
| D of the output conveyor, tt / ff_cold | -0.030 / -0.062 % | -0.036 / -0.060 % | agrees |
| D of the output conveyor, ss_hot / ss_hot_low_res | +0.005 / -0.010 % | -0.021 / -0.025 % | misses, sign differs and ratio 2.6 |
| sigma of the path's D, 40 samples at tt | 1.96 % | 1.92 % | agrees |
| worst THD of 40 samples at tt, 1 kHz | -40.3 dB | -40.0 dB | agrees |
| lowest v(d), held terminals, ss_hot_low_res | 119.8 mV | 119.8 mV | agrees |
| THD at 1 kHz, tt / ss_hot / ff_cold / ss_hot_low_res | -67.2 / -64.9 / -69.2 / -65.6 dB | -85.3 / -84.7 / -85.5 / -85.5 dB | misses |

Two faults of the budget showed in this check and are mended.

- The budget took the output conveyor's nfet path as the path's positive half. On that half M2 draws current from s2, which the output conveyor supplies with its pfet pair device, so its positive half is its pfet path. The two conveyors' systematic D therefore cancel in the path instead of adding, and the earlier budget's D of the output conveyor had the wrong sign at tt and ff_cold.
- The first-order model of a cascode's drain step missed the nfet cascode leaving saturation near 0.3 V. The budget now reads each copy error from the device data's cascoded stage curves (studies/devices, section stages), which hold the copy's current against its cascode's drain with the cascode bias of benches/mirror_ab.sp, and fits each half-cycle's gain as the study does.

Six comparisons miss and stay listed, two of D and four of the 1 kHz THD. The stage model makes the output conveyor's D the negative of the input conveyor's, while the simulated output conveyor at 1.0 uA reads less at the ss corners, where both figures are under 0.03 %, 60 times smaller than one sigma of mismatch. The 1 kHz THD misses by 16 to 20 dB, because the simulated distortion at 1 kHz is the conveyors' own (their static THD is -80 dB to -95 dB). The mirrors' diode nodes lag when their current falls towards zero at the crossover, and the budget holds no term for that lag yet. The budget's thd row therefore still reads optimistic by this term, and the next part must add it before the thd row can be trusted.

## What the device data showed

studies/devices/README.md describes the data. Three of its findings change hand estimates.

- The kit's noise model gives 1.74 times 2qI in weak inversion and 3.2 times 4kT (2/3) gm in strong inversion, so a hand noise estimate with the textbook factors reads low.
- The kit's mismatch is a threshold shift only. Each copy's sigma agrees with sqrt(2) gm/Id times the threshold sigma within 0.99 to 1.12.
- At ss, -40 C, 1.62 V with the gates at 0.3 V, the 400/8 pfet pair at 2.5 uA has its source at 1.469 V and the 20/2 at 1 uA at 1.487 V. The plan gives the two voltages the other way round. The vlo window above uses the simulated figure.

## Rules from the second review

| case | rule | row or pending item |
|---|---|---|
| 1 | The thd bench runs over 40 fixed-seed mismatch samples against the same -60 dB limit, and the budget counts the gain mismatch between the two half-cycles before the mirror topology is fixed. | row thd_mismatch, planned:multiplier:budget |
| 2 | The budget closes OTA C's noise, its loop gain at 1 kHz and its phase margin together, with the gate capacitance of its input pair on s2. Switching OTA C's Miller capacitor with the weight bits, smallest at high codes, is one way to close them. | row loop_gain_c, planned:multiplier:budget |
| 3 | The corner crossings run the dc, thd, noise and loop benches against the locked limits, not only the shortest bench. The crossing of ss transistors with low resistors is taken at 85 C and 1.62 V, and it is also a corner of signoff/multiplier.toml. | corner ss_hot_low_res, planned:multiplier:crossings |
| 4 | The dc, thd, loop, ac and startup benches load vout with 2 pF and with a resistor identical to R1, returned to vcm, at the same corner. OTA D is budgeted for the current of R2 and of that resistor. | planned:multiplier:bench/dc and the other bench rows |
| 5 | The block buffers b0 to b5 with inverters supplied from the same vdd net as M1's gates, and the dc bench also drives the bits high at vdd - 50 mV. | row slope_error_low_bits, planned:multiplier:cell/multiplier |

## Figures behind the rules

| case | figure | value |
|---|---|---|
| 1 | copy gain sigma of one 80/2 nfet_01v8 mirror at 27 uA, 40 samples at tt | 0.69 % |
| 1 | second harmonic at one sigma of the half-cycle gain difference over four mirrors | -47.6 dB |
| 2 | gate capacitance of one pfet_01v8 400/8 at 2.5 uA with its gate at 0.3 V | 5.7 to 6.5 pF |
| 2 | largest capacitance on s2 for 45 degrees at 30 uS and 7.3 MHz | 0.65 pF |
| 3 | peak input current at ss_hot, high resistors | 21.2 uA |
| 3 | peak input current at ss, 85 C, 1.62 V, low resistors | 28.6 uA |
| 4 | peak current of OTA D into R2 and the next R1 at ff_cold | 70 uA |
| 5 | conductance lost by a triode unit whose gate sits 50 mV below vdd, at ss_hot | 6.4 % |

All figures come from `.venv/bin/python studies/second_review/run.py`, and studies/second_review/README.md says how each was simulated and what was not.

## Resistor temperature in simulation

signoff simulates with the kit's combined model set, libs.tech/combined, which writes the res_xhigh_po body as a function of node voltages. ngspice then drops the body's temperature coefficients, so R1 and R2 read the same value at -40, 27 and 85 C. The kit's other set, libs.tech/ngspice, keeps them as tc1 = -1.47e-3 and tc2 = 2.7e-6, which give 1.110 and 0.924 of the 27 C value at -40 and 85 C (design review R22). An earlier version of this page applied about -2.5e-3 a kelvin by hand, which was wrong.

The budget therefore states every figure that hangs on an absolute resistor value twice. "Simulated" uses the combined set's value, for the cross-checks against the benches. "Silicon" applies the kit's tc1 and tc2 once to that value, for the chip. No value that already carries the coefficients gets them again, and a test holds one resistor at -40, 27 and 85 C in both treatments. A ratio of matched resistors, such as R2/R1 or the taps of res_string, is not affected.

## Resistor noise in simulation

The combined model set writes the res_xhigh_po body as a function of the node voltages, and ngspice's .noise then gives the body no noise (design review R40). Only the resistor's two heads make noise in simulation. studies/resistor_noise shows this on one res_xhigh_po_5p73 of l = 67 um, the size of R1, held as R1 is held in the block. Its r1 end sits at vdd/2 through a 0 V source, its r0 end 0.3 vdd above, and its body at 0 V. The deck reads the resistor's short-circuit noise current in that 0 V source from 10 Hz to 100 kHz at tt and 27 C, and its DC value as voltage over current. You run it with `.venv/bin/python studies/resistor_noise/run.py`, which writes studies/resistor_noise/results.md, and the figures below come from that run.

| case | R | noise | 4kTRB by hand | ratio |
|---|---|---|---|---|
| kit resistor alone | 23.637 kOhm | 0.2966 uVrms | 6.2592 uVrms | 0.0474 |
| kit resistor with thermal_source | 23.637 kOhm | 6.2662 uVrms | 6.2592 uVrms | 1.0011 |

The noise is the integrated noise current times the DC value of the same run. In the second case the heads still make their noise, which gives the 0.11 % above 4kTRB. The added source leaves the DC value unchanged.

`thermal_source(name, plus, minus, resistance)` in hingecells/analysis/noise.py returns the two SPICE lines of a noise current of 4kT/R between two nodes. An ideal resistor of value R runs from a private node to ground, and a G source of gain 1/R drives that node's voltage as a current into the two nodes. Nothing drives the private node, so the source loads neither node and adds noise without signal. The lines name no temperature, so the source takes the bench's. The function refuses a resistance that is not a positive finite number and a node name that is empty or holds white space.

The noise bench of a later part adds one thermal_source across each resistor of the block and its load (R1, R2 and the copy of R1 on vout), each from that resistor's simulated value at the bench's corner. At vin = vcm R1 and R2 carry almost no current, so you read that value from a resistor held as in this deck at the same corner. The simulated noise then holds 4kTR for every resistor, as the budget counts it, and noise_crosscheck compares like with like. tests/test_resistor_noise.py runs the deck and fails when the kit resistor alone reads 10 % of 4kTRB or more, because a kit whose body makes noise would then count every resistor twice.
