# Multiplier: topology, sizes and budget

The multiplier is not drawn yet. This page gives you the topology that the budget chose, the sizes that the OTA, conveyor and layout parts draw from, the budget's figures, the attempts recorded at each row that the chosen topology misses, and the rules that the build must follow beyond the hingecells architecture.

The budget is sympy and numpy code in hingecells/analysis. It reads three generated data files and the sizes in hingecells/blocks/sizing.py, the one sizing source that later parts import.

| data file | what it holds | command that writes it |
|---|---|---|
| hingecells/analysis/devices.json | single devices at every corner: curves, noise, mismatch, cascoded stages and resistors | `.venv/bin/python studies/devices/run.py` |
| hingecells/analysis/array.json | the drawn unit_array's weight errors | `.venv/bin/python studies/array/run.py` |
| hingecells/analysis/conveyors.json | each drawn conveyor with ideal drive: gate drive, own distortion and half-cycle gains | `.venv/bin/python studies/drive/run.py` |

You print the budget with

    make budget

which prints every row at every corner of signoff/multiplier.toml for each candidate, first with the resistors as signoff simulates them and then with the kit's temperature coefficients applied (see Resistor temperature in simulation), with limits and margins. It exits non-zero when a data file is missing or garbled, or when a conveyor record was taken at another peak current than the budget's. Every figure on this page comes from that command unless it names another.

## Topology

The budget compares ten candidates on every row. The first six keep the conveyor topology of the plan, with R1 and R2 of res_xhigh_po_5p73, vlo = 0.30 V, the divider of 31 units of 0.5/14 in M1 (unit_array as signed off) and the four OTAs. The last four are the copy-free core of the plan's Copy-free alternative.

| candidate | what differs | OTA C |
|---|---|---|
| cascoded | class-AB conveyors, the drawn mirror_class_ab: nfet 16 x 10/2 and pfet 12 x 10/2 under cascodes of 32 x 10/1 and 12 x 10/1 | one stage into the output conveyor's gates, on s1 |
| strong | class-AB conveyors with longer copies, nfet 32 x 10/4 and pfet 10 x 10/10 | as cascoded |
| class_a | class-A conveyors biased at 1.1 times the largest peak, R1 raised to 740 kOhm and each divider position 34 units in series | as cascoded |
| cascoded_follower (chosen) | as cascoded | first stage of gain 10^4, 2.5 pF, and a 2 uA nfet follower in an isolated p-well driving the output conveyor's gates |
| strong_follower | strong's copies | as cascoded_follower |
| cascoded_vlo | as cascoded | on vlo instead of s1 |
| copy_free_60k, _100k, _150k, _185k | no conveyor in the path: R of 60, 100, 150 and 185 kOhm, divider positions of 2, 4, 6 and 8 units in series, M2n and the sign mirror for negative weights, vlo = 8/21 of vcm | drives the sign mirror only |

Each row's worst figure over the four corners and both resistor treatments, where x marks a miss. area is a stretch row and gates nothing. input_dc_current and chained_current are printed for information and gate nothing.

| row | limit | cascoded | strong | class_a | cascoded_follower | strong_follower | cascoded_vlo | copy_free_60k | copy_free_100k | copy_free_150k | copy_free_185k |
|---|---|---|---|---|---|---|---|---|---|---|---|
| quiescent_current | <= 30 uA | 29 | 29 | 29.77 | 30 | 30 | 29 | 46.06 x | 36.41 x | 31.61 x | 29.78 |
| input_dc_current | info, uA | 0 | 0 | 0 | 0 | 0 | 0 | 12.03 | 7.204 | 4.803 | 3.89 |
| chained_current | info, uA | 29 | 29 | 29.77 | 30 | 30 | 29 | 46.06 | 36.41 | 31.61 | 29.78 |
| noise | <= 60 uV | 57.16 | 56.81 | 751 x | 57.16 | 56.81 | 140.2 x | 81.38 x | 79.12 x | 86.94 x | 88.35 x |
| slope_error | <= 0.01 | 0.00698 | 0.00751 | 0.00491 | 0.00623 | 0.00674 | 0.00698 | 0.01641 x | 0.00994 | 0.00669 | 0.00546 |
| thd | <= -60 dB | -58.29 x | -45.9 x | -47.2 x | -60.45 | -48.29 x | -58.29 x | -73.68 | -77.04 | -79.89 | -80.22 |
| thd_mismatch | <= -60 dB | -38.88 x | -40.96 x | -47.2 x | -39.1 x | -42.34 x | -38.88 x | -71.8 | -74.65 | -77.22 | -77.55 |
| offset | <= 10 mV | 1.385 | 0.6838 | 44.19 x | 1.385 | 0.6838 | 1.385 | 8.76 | 6.86 | 5.684 | 5.167 |
| phase_margin | >= 45 deg | 55.19 | 39.58 x | -15.44 x | 55.37 | -8.446 x | 55.19 | 65.4 | 55.63 | 46.8 | 37.46 x |
| loop_gain_c | >= 1000 | 308.3 x | 116.8 x | 189.7 x | 1107 | 1104 | 308.3 x | 130.5 x | 239.8 x | 239.8 x | 239.8 x |
| saturation_margin | >= 1.5 | 1.652 | 1.652 | 1.521 | 1.652 | 1.652 | 1.652 | 2.072 | 1.731 | 1.73 | 1.602 |
| lowest_vd | >= 0.05 V | 0.1066 | 0.1066 | 0.09181 | 0.1066 | 0.1066 | 0.1066 | 0.1507 | 0.1229 | 0.1229 | 0.1097 |
| vlo_window | >= 0 mV | 32.59 | 32.59 | 32.59 | 32.59 | 32.59 | 32.59 | 23.57 | 23.57 | 23.57 | 23.57 |
| peak_input | <= 30 uA | 29.57 | 29.57 | 0.9445 | 29.57 | 29.57 | 29.57 | 11.66 | 6.982 | 4.655 | 3.77 |
| copy_drive | >= 1 | 14.87 | 2.336 | 465.4 | 14.87 | 2.336 | 14.87 | 37.7 | 62.96 | 94.43 | 116.6 |
| gate_swing | >= 0 V | 0.5738 | 0.5854 | 0.709 | 0.09665 | 0.1083 | 0.5738 | 0.6441 | 0.6701 | 0.69 | 0.7002 |
| ota_b_peak | <= 80 uA | 59.13 | 59.13 | 1.889 | 59.13 | 59.13 | 59.13 | 23.32 | 13.96 | 9.31 | 7.541 |
| ota_d_peak | <= 80 uA | 59.14 | 59.14 | 1.896 | 59.14 | 59.14 | 59.14 | 47.39 | 28.38 | 18.92 | 15.33 |
| ota_headroom | >= 0.05 V | 0.09074 | 0.09074 | 0.09074 | 0.09074 | 0.09074 | 0.09074 | 0.139 | 0.139 | 0.139 | 0.139 |
| area (stretch) | <= 20000 um2 | 84200 x | 177000 x | 254000 x | 84200 x | 177000 x | 84200 x | 67500 x | 82900 x | 98800 x | 114000 x |

No candidate meets every row. Every row is met by at least one candidate, but the rows fall into two sets that no one topology meets together. The conveyor candidates meet quiescent current and noise and miss thd_mismatch. The copy-free candidates meet thd and thd_mismatch and miss noise, and below 185 kOhm also the quiescent current.

You choose cascoded_follower, for these reasons.

- It misses one row, thd_mismatch, the fewest of any candidate. Every copy-free candidate misses at least three.
- Its quiescent current reads 30.0 uA against 30 uA, at every corner. That is met with no margin, so the OTA part has no current to spare, and the follower's 2 uA and OTA C's first stage must be held to their allocations.
- Its thd reads -60.45 dB at ss_hot_low_res with the silicon resistors, a margin of 0.45 dB. The terms there, with the same resistors, are the input conveyor's own distortion (-71.0 dB), the output conveyor's own (-74.1 dB), OTA A's gate drive (-67.5 dB) and OTA C's (-86.4 dB), all added in phase.
- Its loop_gain_c reads 1107 at ff_cold against 1000. The follower lets OTA C's first stage see its own node and the follower's gate only, instead of the gates of the output conveyor's pair. OTA C's capacitor is 2.5 pF from code 011000 up and 10 pF below, which holds its loop at 55.4 degrees or more at every code.
- Its follower reaches the output conveyor's nfet gate with 97 mV to spare at ss_hot_low_res and 101 mV at ss, -40 C, 1.62 V (row gate_swing). That margin needs the follower in its own p-well over deep n-well with its body at its source. On the substrate its body effect costs about 0.15 V and the row fails. It also needs OTA C's first stage to reach its pfet pair's source less the pair's vdsat and 0.1 V for the cascode, 1.32 V at ss, -40 C, 1.62 V.
- Its conveyors are the cells that Release 0.1 drew. The output conveyor needs a straight-only variant of the same generator, without the inverting copy and the switches, because a 5/0.5 transmission gate into y at vcm conducts neither way at ss, -40 C, 1.62 V (see the review in doc/design_review.rst).

### Attempts at thd_mismatch

thd_mismatch is the one row that the chosen topology misses, at -39.1 dB at ss_hot against -60 dB. A class-AB conveyor passes the two half-cycles through different copies, so the copies' mismatch becomes a gain difference D between the halves, whose sigma is 1.92 % for the drawn copies. Three attempts are recorded.

| attempt | design | thd_mismatch, worst | what else it misses |
|---|---|---|---|
| 1 (Release 0.2, part 1) | strong, copies of about four times the nfet and the pfet gate area, and class_a, one device a branch | -41.0 dB and -47.2 dB in the mended budget | thd and loop_gain_c, and class_a also noise, offset and phase_margin |
| 2 | the copy-free core, which passes positive weights through no copy at all, at 60, 100 and 150 kOhm | -71.8 to -77.2 dB, met | quiescent_current, noise and loop_gain_c, and at 60 kOhm also slope_error |
| 3 | strong_follower, the chosen OTA C with strong's longer copies | -42.3 dB | thd and phase_margin, because the larger pair gates slow both loops |

The analysis shows the row out of reach for any conveyor of class-AB copies under the present limits. At 0.217 D for the second harmonic and 2.38 sigma for the worst of 40 samples, even a conveyor with no systematic distortion at all would need sigma of D at 0.19 % against 1.96 %, ten times less, which takes about 100 times the copies' gate area in a block already at 84200 um2. With the chosen topology's thd of -60.93 dB at ss_hot, where thd_mismatch is worst, the random part may add only 1.05e-4 of the fundamental, so sigma of D would need to fall about 100 times and the gate area about 10^4 times. The copy-free core meets the row but cannot meet noise and current together (next section). signoff/multiplier.toml marks the row out_of_reach with the three attempts, and it stays on the pending list with its best figure for the chosen topology, -39.1 dB.

### Copy-free core

The copy-free core drops both conveyors. R1 runs from vin to s1 and a sink resistor from s1 to ground, and OTA B drives the divider's node d so that s1 sits at vlo. M1 (31 positions, gate at vdd) runs from s1 to d, M2's binary groups from d to s2 and a second array M2n from d to s2n. OTA D drives vout so that s2 follows s1, through R2 from vout to s2 and a second sink. For a positive weight M2's gates take each bit AND NOT b5, and no copy is in the path. For a negative weight M2n's gates take each bit AND b5, and OTA C holds s2n at s1 through the sign mirror, whose copy returns into s2. vlo is 8/21 of vcm, 0.309 V at 1.62 V, so the sink ratio Rs/R is 8/13. The block draws R and each sink as 13 and 8 equal segments, and the divider with each position as 2 to 8 units in series, the most that keep M1's saturation margin at 1.5.

| figure at tt | copy_free_60k | copy_free_100k | copy_free_150k | copy_free_185k |
|---|---|---|---|---|
| R | 59.9 kOhm | 100.1 kOhm | 150.1 kOhm | 185.4 kOhm |
| Ron1 | 10.5 kOhm | 21.0 kOhm | 31.5 kOhm | 42.0 kOhm |
| gain from OTA D's input to vin, 1 + R/Rs + R/Ron1 | 8.33 | 7.39 | 7.39 | 7.04 |
| DC current drawn from vin, (vcm - vlo)/R | 9.30 uA | 5.57 uA | 3.71 uA | 3.01 uA |

Both resistors carry DC at rest. R2 and its sink draw (vcm - vlo)/R from vout, and the next block's R1 draws the same again, returned to that block's vlo. OTA D supplies both from vdd, so quiescent_current counts them, and chained_current, the supply current of one block in a chain, equals it. input_dc_current is what this block draws from vin, which the previous block counts as its next block's R1. No candidate meets quiescent_current only because vin or the next block supplies the DC.

Noise and current cannot close together in this core (design review R33). The current row needs R of at least about 185 kOhm, and copy_free_185k meets it at 29.78 uA. Its noise reads 88.4 uV at ff_cold with the silicon resistors. OTA D contributes 57.2 uV of that through its gain of 10.1 to the input, but without OTA D the resistors and the divider's channel noise still add to 67.4 uV, above the 60 uV row. The noise of the resistors and of M1 and M2 grows with R, and the current falls with it, so no R meets both. The core also misses loop_gain_c at 130 to 240, with the plan's small OTA C into the sign mirror, and copy_free_185k misses phase_margin at 37.5 degrees. copy_free_60k misses slope_error at 0.0164 at ss_hot_low_res. At w = -1 OTA B's error counts twice, and at 60 kOhm OTA B has the least gain, because the divider that loads d has the lowest on-resistance.

### Rows met since part 1

thd is met by the chosen topology at -60.45 dB. The budget of part 1 read -55.1 dB, with two of its terms wrong and one missing, as the next section describes. loop_gain_c is met by the chosen topology at 1107, on the third recorded attempt.

| row | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|
| thd | part 1: every candidate missed, cascoded at -55.1 dB | this part, the budget mended: cascoded reads -58.3 dB and every copy-free candidate meets it | cascoded_follower, -60.45 dB, met |
| loop_gain_c | part 1: cascoded with the output conveyor at 1.0 uA a device, 308 | the copy-free core, 131 to 240 | cascoded_follower, 1107, met |

The budget's OTA figures are allocations, not designs, so every met row here is met on allocations that the OTA part must reach at transistor level.

## Sizes

hingecells/blocks/sizing.py holds these sizes as `chosen()`. The OTA figures are allocations that the OTA part must meet: the first-stage gain, the output stage's transconductance, the compensation and the current.

| block | size |
|---|---|
| R1, R2 | res_xhigh_po_5p73, l = 67 um: 23.6 kOhm at tt as simulated, 20.1 kOhm at ff_cold |
| divider | unit nfet_01v8 0.5/14, M1 of 31 units, M2 of 1 to 16 (unit_array) |
| vlo | 0.30 V, inside a window of 0.229 V to 0.333 V |
| input conveyor | mirror_class_ab, 0.5 uA a device at rest, both branches |
| output conveyor | the same devices in a straight-only variant, no inverting copy and no switches, 1.0 uA a device at rest |
| OTA A | nfet pair 40 x 10/8 at 1.25 uA a side, pfet loads 4 x 10/8 over 40 kOhm, 3.5 uA, first-stage gain 1000, 10 pF from x by cascode compensation |
| OTA B | pfet pair 2 x 10/2 at 1 uA a side, nfet loads 2 x 10/8 over 100 kOhm, 5 uA, first-stage gain 300, class-AB output of nfet 4 x 10/1 and pfet 8 x 10/1 at 2 uA, rated for 80 uA, 6 pF Miller |
| OTA C | pfet pair 40 x 10/8 at 2.5 uA a side, nfet loads 2 x 10/8 over 200 kOhm, first-stage gain 10^4, cascode compensation of 2.5 pF from code 011000 up and 10 pF below it (while b4 and b3 are not both high), and an nfet 4 x 10/1 follower at 2 uA into the output conveyor's gates, in its own p-well over deep n-well with its body at its source, 7.5 uA in all |
| OTA D | nfet pair 40 x 10/8 at 1.25 uA a side, pfet loads 4 x 10/8 over 40 kOhm, 3.5 uA, first-stage gain 1000, class-AB output as OTA B's at 1 uA, rated for 80 uA, 8 pF Miller |
| bias | 2 uA for ibias and vlo, 2 uA for the cascode bias of both conveyors |

The budget reads the output stages' transconductance from the device data at their rest current (37 to 51 uS for OTA D, 72 to 100 uS for OTA B), and the follower's gm at 2 uA. The loads sit over source resistors because the kit's noise model gives a load device of the pair's current a noise near the pair's own. Each load stack is held to the headroom of its pair by row ota_headroom, at every corner and at ss, -40 C, 1.62 V.

## Figures of the chosen topology

Each row's worst figure over tt, ss_hot, ff_cold and ss_hot_low_res, with the resistors as simulated and with the kit's coefficients applied. The plan's budget column is the share of each limit that the plan meant the budget to use, leaving the rest for the transistor-level amplifiers and the layout. Five rows have spent that reserve, and the amplifier part must win it back where it can.

| row | limit | plan's budget | figure | where | verdict |
|---|---|---|---|---|---|
| quiescent_current | <= 30 uA | 27 uA | 30.0 uA | every corner | met, no margin, reserve spent |
| noise | <= 60 uV | 54 uV | 57.16 uV | ff_cold, silicon | met, reserve spent |
| slope_error | <= 0.01 | 0.006 | 0.00623 | ss_hot_low_res, silicon | met, reserve spent |
| thd | <= -60 dB | -64 dB | -60.45 dB | ss_hot_low_res, silicon | met, reserve spent |
| thd_mismatch | <= -60 dB | every sample | -39.1 dB | ss_hot, simulated | missed, out of reach |
| offset | <= 10 mV | 6 mV | 1.385 mV | ss_hot, simulated | met |
| phase_margin | >= 45 deg | 55 deg | 55.37 deg | ss_hot, OTA C at 011000 | met |
| loop_gain_c | >= 1000 | | 1107 | ff_cold | met |
| saturation_margin | >= 1.5 | | 1.652 | ss_hot_low_res, silicon | met |
| lowest_vd | >= 0.05 V | | 0.1066 V | ss_hot_low_res, silicon | met |
| vlo_window | >= 0 mV | | 32.59 mV | the two crossings | met |
| peak_input | <= 30 uA | | 29.57 uA | ff_cold, simulated | met |
| copy_drive | >= 1 | | 14.87 | ss_cold | met |
| gate_swing | >= 0 V | | 0.0967 V | ss_hot_low_res, silicon, OTA C's follower | met |
| ota_b_peak | <= 80 uA | | 59.13 uA | ff_cold, simulated | met |
| ota_d_peak | <= 80 uA | | 59.14 uA | ff_cold, simulated | met |
| ota_headroom | >= 0.05 V | | 0.0907 V | ss_cold, OTA A and OTA D | met |
| area (stretch) | <= 20000 um2 | | 84200 um2 | drawn and gate area | missed |

The quiescent row sums allocations, so it reads 30.0 uA at every corner and meets its limit with nothing to spare. It does not yet hold the spread of the class-AB rest currents over the corners, the bias branch that sets OTA B's and OTA D's class-AB output currents, a reference branch for the follower's 2 uA, or leakage at 85 C. The cascode bias of both conveyors is 2 uA because its replica runs at the current density of a copy at the peak in a scaled-down device, as benches/mirror_ab.sp biases cn and cp. The amplifier part measures each amplifier's supply current at every corner and decides whether the row holds.

The stretch rows thd_negative and slope_error_mismatch are not in the budget. thd_negative passes the input conveyor's inverting branch, whose own THD with ideal drive reads -64.5 to -69.7 dB at 30 uA in studies/mirror_ab, and no run at the budget's peak exists yet. slope_error_mismatch takes the mean of the two half-cycle gains, whose sigma from the copies is about half the sigma of D, near 0.96 %, so the worst of 20 samples would read about 2.5 % against 1 %. Both are stretch rows and gate nothing, and the mismatch bench of a later part measures them.

## How each row is computed

| row | expression |
|---|---|
| quiescent_current | the sum of the bias, the four OTAs and the conveyors' stacks at their rest current, and in the copy-free core the DC of R2 and its sink and of the next block's R1 |
| noise | R1 and R2 at 4kTR, M1 and M2 each at 4kT R1^2/Ron1, every conveyor device's drain noise times R1^2, OTA A and OTA D at gain 1, OTA C at gain R1/Ron1, OTA B at zero to first order and through j w dC R1 with dC = 0.2 pF to second order, all integrated from 10 Hz to 100 kHz from the device data's white and flicker fits. In the copy-free core the sinks add 4kT/Rs each and OTA D is referred with 1 + R/Rs + R/Ron1 |
| slope_error | the divider's signed-off residual (the worst code of hingecells/analysis/array.json over 31, 0.0057 LSB at ff_cold), each conveyor's mean gain error over both half-cycles, and 1/T at DC of the loops of OTA A, C and D. A drawn conveyor's half-cycle gains come from conveyors.json. In the copy-free core the row adds the divider to the largest OTA error at w = 1, 0 and -1. At w = 1 that is 1/T of OTA D's loop at code 011111, and at w = 0 OTA B's error, (1 + R/Rs) Ron1/R over OTA B's gain at code 000000. At w = -1 M2 is off, so OTA D's loop sees its sink alone and the current also passes the sign mirror. The row then takes 1/T of OTA D's loop at code 000000, 1/T of OTA C's loop at code 111111 and OTA B's error twice at its gain at code 111111, because OTA D carries s1's movement onto s2 |
| thd | each drawn conveyor's own distortion with ideal drive from conveyors.json (harmonics 2 to 9 summed in power), plus the harmonics of the pair's gate drive, each times the loop node's admittance over the loop's forward gain at that harmonic's frequency, all added in phase. A conveyor that is not drawn takes the step model 0.217 D of its systematic half-cycle difference D instead of an own term. The copy-free core's only term is OTA B's error at the harmonics of v(d), which OTA D fails to copy onto s2 |
| thd_mismatch | the thd terms plus 0.217 times 2.38 sigma of D, the median of the worst of 40 normal samples, with sigma of D from the copies' measured sigma at the peak over both conveyors' eight copies, plus the bend of the M1 to M2 ratio with v(d) at 2.38 sigma of their threshold difference |
| offset | the mean and 3 sigma of OTA D's pair and of the output conveyor's rest-current mismatch through R2, from the mismatch data at tt. In the copy-free core, OTA B's and OTA D's pairs, the R2 to sink ratio and vlo's string, with a gain of 1 + R/Rs |
| phase_margin | each loop as two stages (the OTA's first stage into its high-impedance node, then the OTA's output stage, follower or conveyor pair into the loop node) with extra poles, at every code from 000000 to 011111, at rest and at the peak, solved numerically; the worst of OTA A at x, OTA B at s1 with the pole of Ron1 and C_s1, OTA C at s2 and OTA D at y with the pole of R2 and C_y |
| loop_gain_c | the magnitude of OTA C's loop at 1 kHz at code 011111 at rest, and in the copy-free core the least of codes 011111 and 111111 |
| saturation_margin, lowest_vd | M1's current curve from the device data at vlo, against the peak current 0.3 vdd / R1 |
| vlo_window | the top where OTA C's pair (gates at vlo plus OTA B's offset at 3 sigma) or OTA B's pair leaves its tail 0.10 V at ss, -40 C, 1.62 V, the bottom where d falls to 0.05 V at ss_hot_low_res with the silicon resistors |
| peak_input | 0.3 vdd / R1, against the 30 uA rating of mirror_class_ab |
| copy_drive | each copy's current at ss, -40 C, 1.62 V with its gate 0.10 V from the rail, over the peak there (design review R19) |
| gate_swing | at each corner and at ss, -40 C, 1.62 V, the highest voltage each loop gives its conveyor's nfet pair device, less the gate voltage at rest plus the drive at the peak from the device curves. An nfet-pair first stage reaches vdd less 0.1 V, a pfet-pair first stage its pair's source less its vdsat and 0.1 V, and a follower takes its vgs off that, and on the substrate also gmb/gm times its source voltage |
| ota_b_peak, ota_d_peak | (1 + w) times the peak at w = 1 for OTA B, and the current of R2, the next R1 and 2 pF for OTA D |
| ota_headroom | each input pair's drain-source voltage beyond its vdsat, with its gates at vlo or vcm and its loads' vgs and source-resistor drop from the data |
| area (stretch) | the drawn unit_array and mirror_class_ab (scaled by gate area for other conveyors and by units in series for the divider), the OTAs' pairs and loads, MOS capacitors at 8.4 fF/um2, and the resistors |

The budget leaves out junction capacitance and leakage (the device data has no drain areas), the M2 leakage term of the offset row, and the noise of the cascode bias, which the cascodes degenerate.

### What part 2 mended

The budget of part 1 chose the cascoded candidate at a thd of -55.1 dB. An audit of its terms found two wrong and one missing, and this part mends all three. The transistor-level check of the copy-free core then found a fourth, in that core's slope row, which the last row of the table gives.

| term | part 1 | now | test |
|---|---|---|---|
| forward gain from OTA A's node to the gates | taken with a Miller capacitor on h, 124, 75 and 42 at 3, 5 and 9 kHz | with the cascode compensation that sizing.py gives, 435, 278 and 159 | an ac deck of the same two-stage model at 3 kHz, and the follower's gain and pole for OTA C |
| gate drive along the sine | the nfet's slope for both halves, so no even harmonics | each half from its own device curve at each corner | each harmonic 2 to 9 within 15 % of studies/drive's transient, at every corner and treatment |
| the conveyors' own distortion | no term | each drawn conveyor's own THD with ideal drive from studies/drive, both conveyors in phase | the term equals the record's harmonics summed in power |
| the copy-free slope row at w = -1 | before the check, OTA B's term once, beside the worse of OTA D at w = 1 and OTA D with OTA C at w = -1 | OTA D at code 000000, OTA C, and OTA B twice at its gain at code 111111, since OTA D carries s1's movement onto s2 | tests/test_copy_free.py, and the row at w = -1 of studies/copy_free |

class_a also changed. Its R1 of 740 kOhm had a divider of single units, so R1/Ron1 was near 100 and the swing of d far too small. Each divider position is now 34 units in series, which keeps R1/Ron1 near 4.4. class_a still misses noise, and the reason is not R1, whose thermal noise is 35 uVrms at 740 kOhm. Each conveyor's bias noise is 455.7 uVrms referred to the input, because a class-A device carries the full peak as bias and its drain noise reaches the input times R1.

## Transistor-level checks

Three studies check the budget at transistor level, each with kit devices for the cells it simulates and behavioural amplifiers. Each writes a generated results page that names its command.

### Conveyors with ideal drive

studies/drive runs each drawn conveyor alone with an ideal loop on its gates, at the budget's peak current at every corner and treatment, and writes hingecells/analysis/conveyors.json, which the budget reads. You run it with `.venv/bin/python studies/drive/run.py`, which took 9.6 minutes in the run recorded in studies/drive/results.md.

The budget's gate drive, from each half's device curve along a sine of the peak, agrees with the transient's drive at every harmonic from 2 to 9 within 0.93 to 1.11 of it, for both cascoded conveyors at every corner and treatment (tests/test_budget.py). At tt the input conveyor's harmonics read 8.97, 44.7, 3.84 and 20.5 mV in the budget against 8.80, 45.2, 3.68 and 20.8 mV in the transient.

| corner | own THD, input conveyor | own THD, output conveyor | D, input conveyor | D, output conveyor |
|---|---|---|---|---|
| tt | -72.4 dB | -74.8 dB | +0.039 % | -0.027 % |
| ss_hot | -70.5 dB | -73.6 dB | +0.030 % | +0.009 % |
| ff_cold | -71.6 dB | -73.4 dB | +0.066 % | -0.057 % |
| ss_hot_low_res | -71.0 dB | -74.0 dB | +0.041 % | -0.005 % |

The figures are those of the simulated treatment. D is the positive half's gain less the negative half's. The budget takes each drawn conveyor's own THD as its distortion term and its two half-cycle gains for the slope row. The stage model of the half-cycles, which missed the output conveyor's D at the ss corners in part 1 (next section), now serves only the conveyors that are not drawn.

The same bench at 30 uA, the drive of signoff's mirror_ab bench, reads an own THD of -72.4, -71.0 and -71.6 dB at tt, ss_hot and ff_cold, against the straight branch's thd_db of -71.1, -69.3 and -70.9 dB in doc/characterisation.md and its own THD of -72.7, -71.6 and -71.8 dB in studies/mirror_ab. The -64.4 dB that part 1 quoted from mirror_ab is the inverting branch's, which the multiplier does not use at w = 1.

The strong cells' own THD is 12 to 13 dB worse than the cascoded cells', -57.3 to -61.8 dB for the input conveyor, because the longer copies' diode nodes lag more at the crossover. Their bench needed Cloop ten times larger, 50 nF, to run at all (studies/drive/README.md).

### Signal path of the conveyor topology

studies/conveyor simulates the chosen signal path at w = 1 with both conveyors at transistor level, R1, R2 and the next R1 of res_xhigh_po_5p73, the drawn unit_array, and behavioural OTAs. The input conveyor is the drawn mirror_class_ab at 0.5 uA a device. The output conveyor is mirror_straight, the straight-only variant that the study derives from the drawn netlist, at 1.0 uA a device, as the sizes choose. You run it with `.venv/bin/python studies/conveyor/run.py`, which writes studies/conveyor/results.md. It compares each figure with `hingecells.analysis.check_figures`, which it gives its own behavioural OTA A and OTA C (a gain of 1e4 and 5 nF at the loop's node), and a figure agrees when its ratio lies from 0.6 to 1.6 with the same sign, or the lowest v(d) within 20 mV.

The run of this part took 17.9 minutes and compared the study with the mended budget.

| figure | simulated | budget | verdict |
|---|---|---|---|
| D of the input conveyor, tt / ss_hot / ff_cold / ss_hot_low_res | +0.036 / +0.027 / +0.062 / +0.040 % | +0.039 / +0.030 / +0.066 / +0.041 % | agrees at every corner |
| D of the output conveyor, tt / ff_cold | -0.031 / -0.062 % | -0.027 / -0.057 % | agrees |
| D of the output conveyor, ss_hot / ss_hot_low_res | +0.005 / -0.010 % | +0.009 / -0.005 % | misses, ratios 0.53 and 1.96 |
| THD at 1 kHz, tt / ss_hot / ff_cold / ss_hot_low_res | -67.2 / -64.9 / -69.2 / -65.6 dB | -66.3 / -64.8 / -65.3 / -65.3 dB | agrees at every corner |
| sigma of the path's D, 40 samples at tt | 2.12 % | 1.92 % | agrees |
| worst THD of 40 samples at tt, 1 kHz | -39.4 dB | -39.6 dB | agrees |
| lowest v(d), held terminals, ss_hot_low_res | 119.8 mV | 119.8 mV | agrees |

The budget's THD now holds each conveyor's own distortion from studies/drive, which is the lag of the mirrors' diode nodes at the crossover that part 1 found missing, and it agrees with the path at every corner. At ff_cold it reads 3.9 dB worse than the path, so that corner errs on the safe side. Two comparisons of D still miss. At the ss corners the output conveyor's D is under 0.01 % in both runs, 200 times smaller than one sigma of mismatch, and the budget takes it from studies/drive's ramp with the conveyor's nodes held, while the path moves them. The misses stay listed.

The run of part 1 compared the study with the budget of that part, before the mends, and is kept here because it shows what the mends changed.

| figure | simulated | part 1 budget | verdict |
|---|---|---|---|
| D of the input conveyor, tt / ss_hot / ff_cold / ss_hot_low_res | +0.036 / +0.027 / +0.062 / +0.040 % | +0.036 / +0.021 / +0.060 / +0.025 % | agrees at every corner |
| D of the output conveyor, tt / ff_cold | -0.030 / -0.062 % | -0.036 / -0.060 % | agrees |
| D of the output conveyor, ss_hot / ss_hot_low_res | +0.005 / -0.010 % | -0.021 / -0.025 % | misses, sign differs and ratio 2.6 |
| sigma of the path's D, 40 samples at tt | 1.96 % | 1.92 % | agrees |
| worst THD of 40 samples at tt, 1 kHz | -40.3 dB | -40.0 dB | agrees |
| lowest v(d), held terminals, ss_hot_low_res | 119.8 mV | 119.8 mV | agrees |
| THD at 1 kHz, tt / ss_hot / ff_cold / ss_hot_low_res | -67.2 / -64.9 / -69.2 / -65.6 dB | -85.3 / -84.7 / -85.5 / -85.5 dB | misses |

That check found two faults, which part 1 mended. The budget had taken the output conveyor's nfet path as the path's positive half, while on that half the output conveyor supplies s2 with its pfet pair device. And the first-order model of a cascode's drain step missed the nfet cascode leaving saturation near 0.3 V, so the budget reads each copy error from the device data's cascoded stage curves instead. That stage model still serves the conveyors that are not drawn. The 1 kHz THD then missed by 16 to 20 dB for want of the conveyors' own distortion, which this part adds.

### Transistor-level check of the copy-free core

studies/copy_free simulates the copy-free core with kit devices for the divider (each position as its units in series), R1, R2, both sinks, the copy of R1 on vout and the drawn sign mirror. OTA B and OTA D are behavioural, one pole each with the budget's gain and pole. OTA C is its first stage with cascode compensation from the budget's loop model, so that the sign mirror is its loop's second stage. Each figure is compared with the budget's `check_figures` at the same candidate and corner, within the tolerances of studies/copy_free/README.md. You run it with `.venv/bin/python studies/copy_free/run.py --candidate copy_free_60k --candidate copy_free_100k`, which writes studies/copy_free/results.md. copy_free_60k, the R of the plan's reference check, runs at every corner and over 40 mismatch samples at tt, and copy_free_100k at tt. The recorded run took 20.6 minutes, with 128 minutes of ngspice in 70 runs, and 86 of its 91 figures met their tolerance.

| figure of copy_free_60k | tt / ss_hot / ff_cold / ss_hot_low_res | budget | verdict |
|---|---|---|---|
| slope error at w = 1 | -0.00627 / -0.00479 / -0.00839 / -0.00537 | -0.00623 / -0.00475 / -0.00837 / -0.00533 | agrees |
| slope error at w = -1, the worst of the 62 codes at every corner | +0.0106 / +0.0107 / +0.0102 / +0.0145 | 0.0117 / 0.0113 / 0.0118 / 0.0153 | agrees |
| slope at w = 0 | 0.00402 / 0.00411 / 0.00373 / 0.00574 | 0.00412 / 0.00421 / 0.00385 / 0.00587 | agrees |
| noise at w = 1 | 74.1 / 72.7 / 75.6 / 59.9 uV | 73.3 / 71.9 / 74.8 / 59.3 uV | agrees, each term within 5 % |
| gain from OTA D's input to vin | 8.41 / 6.68 / 11.41 / 5.62 | 8.33 / 6.63 / 11.30 / 5.58 | agrees |
| DC current from vin | 9.24 / 7.24 / 11.95 / 9.78 uA | 9.30 / 7.28 / 12.03 / 9.84 uA | agrees |
| lowest v(d) | 255.5 / 199.1 / 312.8 / 164.2 mV | 253.8 / 197.3 / 311.3 / 161.6 mV | agrees |
| THD at w = 1 | -93.0 / -95.5 / -90.1 / -93.4 dB | -82.2 / -79.0 / -86.9 / -75.0 dB | agrees at ff_cold, misses at the other three |
| worst THD of 40 samples at tt | -87.8 dB | -80.5 dB | misses |

copy_free_100k at tt agrees on every figure but THD, which reads -99.7 dB against the budget's -86.9 dB.

The check found two faults in the budget, which this part mended before the recorded run. OTA C's behavioural gain had counted the sign mirror's stage twice. And the slope row had taken OTA B's term once, while at w = -1 it counts twice, because OTA D carries s1's movement onto s2 (What part 2 mended). A trial at code 111111 alone split its error of +0.0106 by node into 0.0080 from OTA B, 0.0019 from OTA D and 0.0007 from OTA C, which showed it. With the row mended, copy_free_60k misses slope_error at 0.0164.

These misses and gaps stay listed.

- THD at w = 1 misses at tt, ss_hot and ss_hot_low_res for copy_free_60k, and at tt for copy_free_100k, with the budget 11 to 18 dB worse than the simulation, and 7.3 dB worse in the worst mismatch sample. The row therefore errs on the safe side for the copy-free core, and no run here shows why. The copy-free core meets the thd rows in either case.
- copy_free_150k and copy_free_185k have no transistor-level figures. The operating point of their b5 = 1 deck at code 100000 reports a singular matrix at a resistor's inner node, and the study stops on that warning.
- copy_free_100k was run at tt only, and without mismatch samples, to hold the run to about 20 minutes.
- Five code ramps of copy_free_60k reached a rail at the grid's time step and stayed inside the rails at a fifth of it. studies/copy_free/README.md describes the state with the sink chain of s2 at tens to hundreds of volts, where the kit's res_xhigh_po body is negative, that a Newton step at a zero crossing can reach. results.md names each code.
- At the low end of the ramp the operating point of code 110001 of copy_free_60k at tt settled with vout at vdd and s2 at -0.93 V. The decks therefore take each operating point at vin = vcm. Whether a drawn copy-free core has such a second operating point with real amplifiers is not known. It matters only if that core is built, and its startup bench would then have to look for it.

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

All figures come from `.venv/bin/python studies/second_review/run.py`, and studies/second_review/README.md says how each was simulated and what was not. They were taken with one res_xhigh_po_0p35 of about 20 kOhm at tt, the resistor of the review, and not with the present R1 of 23.6 kOhm, so the peak currents of cases 3 and 4 are higher than the budget's.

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
