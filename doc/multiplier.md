# Multiplier: rules for the Release 0.2 build

The multiplier is not built yet. This page holds the rules that its build must follow beyond the hingecells architecture, so that you find them in one place when you draw the block, write its budget and write its benches. Each rule comes from a case of the second review of the plan, checked by the study in studies/second_review (run `python3 studies/second_review/run.py`). Where a rule can be a row, it is a row of signoff/multiplier.toml and stands in signoff/pending until the block meets it.

## Rules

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

All figures come from `python3 studies/second_review/run.py`, and studies/second_review/README.md says how each was simulated and what was not.

## Hazard in the resistor model

ngspice drops the temperature coefficient of a resistor whose value depends on a node voltage, and the kit writes the res_xhigh_po body that way. In simulation R1 and R2 therefore do not move with temperature, while the kit's model file states about -2.5e-3 per kelvin. With that coefficient applied by hand, the peak current at the binding crossing rises from 28.6 uA to 32.9 uA, and OTA D's worst case moves to 85 C, 1.98 V with low resistors at about 80 uA. The budget must apply the coefficient by hand until the simulator keeps it. A ratio of matched resistors, such as R2/R1 or the taps of res_string, is not affected.
