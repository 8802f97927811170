# Characterisation of the Release 0.1 cells drawn so far

This page gives you the figures of the cells drawn so far, each with the command that made it. Unless a section says otherwise, every figure comes from the extracted netlists that signoff writes, at the three corners of the locked specification (tt at 1.8 V and 27 C, ss_hot at 1.62 V and 85 C with high resistors, ff_cold at 1.98 V and -40 C with low resistors). Rows over mismatch run at tt only.

## Triode unit

The signed-off triode_unit is one nfet_01v8 with w = 0.5 um and l = 14 um. Thirty-one of them in parallel give the W/L of 1.1 that the divider sizing rule asks for at ss, 85 C and 1.62 V (design review R17). The triode bench holds the unit at the divider's bias, as benches/array.sp holds the array. The gate is on at vdd, the source sits at vlo = 0.3 V, the drain 50 mV above it, and the body at vss (0 V).

| corner | triode.ron_ohm | hand estimate |
|---|---|---|
| tt | 158.2 kOhm | 147.9 kOhm |
| ss_hot | 271.9 kOhm | 253.4 kOhm |
| ff_cold | 85.7 kOhm | 80.1 kOhm |

Run: `signoff sim signoff/primitives.toml triode --corner tt`, and the same with `--corner ss_hot` and `--corner ff_cold`, on the extracted netlist. The schematic netlist gives the same 158.2 kOhm at tt (`signoff sim signoff/primitives.toml triode --corner tt --schematic`), since triode_unit is extracted with capacitance only. An earlier bench held the gate at vdd/2 and the source at 0 V, a point the plan no longer uses, and read 387.7 kOhm at tt.

The hand estimate comes from `.venv/bin/python -m hingecells.analysis.triode`. It takes the kit's card for the unit's size from $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, with the threshold shift of the corner's parameter file, and applies the square law in triode with the body effect, the narrow-width term, the vertical-field mobility terms and the temperature terms. It reads 6.5 % to 6.8 % below ngspice at every corner. That is the side you should expect, since the terms that it leaves out (BSIM4's lower effective oxide capacitance for the depth of the inversion charge, Abulk, velocity saturation and series resistance) all lower the current. tests/test_triode_estimate.py runs the bench on the schematic netlist in ngspice at tt and holds the estimate within 12 % of it.

The row triode_ron is a stretch row with no limit, and the budgets of Release 0.2 do not read it. They take the unit's conductance from hingecells/analysis/devices.json, which studies/devices measures at the same bias with 10 mV across the unit (154.1 kOhm at tt).

## Resistor string

The signed-off res_string has eight res_xhigh_po segments of w = 1.41 um and l = 212 um, so each segment holds 299 um2, the area that design review R8 asks of a matched resistor. Each segment is 313 kOhm, and the string draws 0.72 uA from 1.8 V at tt (an operating point of the schematic netlist in plain ngspice with the kit's tt models). The string bench drives a at vdd and b and sub at 0 V and prints the worst tap error as a share of the end-to-end voltage.

| corner | string.tap_inl_pct | limit |
|---|---|---|
| tt | 0.0120 % | 0.2 % |
| ss_hot | 0.0108 % | 0.2 % |
| ff_cold | 0.0132 % | 0.2 % |

Run: `signoff run signoff/primitives.toml`, on the netlist that Magic extracts with wire resistance (`parasitics = "rc"`, 285 wire resistors). The small error that remains without mismatch comes from the substrate voltage term of the res_xhigh_po model, since the segments near a sit higher above sub.

The locked row string_inl runs without mismatch. You should still know how the string holds over mismatch, so it was run once with 300 samples at tt.

| size of each segment | samples | worst tap error over the samples | sigma |
|---|---|---|---|
| w = 1.41, l = 212 (signed off) | 300 | 0.022 % to 0.175 % | 0.026 % |
| w = 0.69, l = 435 | 300 | 0.019 % to 0.159 % | 0.027 % |
| w = 0.35, l = 10 (first draft) | 300 | 0.181 % to 1.846 % | 0.222 % |

Run: `signoff sim signoff/primitives.toml string --corner tt --samples 300`, once for each size. For a size that is no longer built, write it over the built string first, for example `.venv/bin/python -c "from hingecells.cells import ResString; ResString(w=0.69, l=435.0, segments=8).write('build', overwrite=True)"`, and run `make` afterwards to put the signed-off string back. The first draft missed 0.2 % in every sample, which is why the string was resized. A hand estimate agrees with these runs. The kit gives res_xhigh_po a mismatch of 4.64 % over the root of w l in um, so a segment of 299 um2 has a sigma of 0.27 %. The error of tap k of N has a sigma of sigma_R times the root of k (N - k) / N^3, which is 0.047 % at the middle tap, and the worst of seven correlated taps lies near 1.5 times that. The first draft's 3.5 um2 gives 0.44 % at the middle tap by the same rule.

## Sizes and wiring

| cell | size | area_um2 | wiring_fF |
|---|---|---|---|
| triode_unit | 15.985 by 3.27 um | 52.3 | 4.8 |
| triode_unit_p | 16.075 by 3.405 um | 54.7 | 14.0 |
| guard_ring | 4.83 by 4.83 um | 23.3 | 0 |
| guard_ring_n | 4.94 by 4.94 um | 24.4 | 4.3 |
| res_string | 18.18 by 218.35 um | 3969.6 | 11.9 |

Run: `signoff run signoff/primitives.toml`, its area_um2 and wiring_fF figures in build/signoff/primitives/report.json. The ringed units keep half of difftap.3 (0.135 um, or the n-well's 0.18 um around an n+ ring) beyond their ring, so that they tile at their LEF pitch, and their d, g and s pins are met2 pads over a via1. The string's ends and taps are met2 pads too. The triode and string figures above did not move with these changes in the same run.

## Tilings

Each triode tile holds two by two units of w = 0.5 um and l = 14 um at their LEF pitch. The mirrored tiles flip every second column left to right and every second row upside down. All eight pass drc, lvs, pex and lef.

| cell | units | area_um2 | area a unit | wiring_fF |
|---|---|---|---|---|
| triode_tile, triode_tile_mirrored | ringed nfet | 209.1 | 52.3 | 19.2 |
| triode_tile_bare, triode_tile_bare_mirrored | bare nfet in one p+ ring | 166.5 | 41.6 | 16.6 to 16.7 |
| triode_tile_p, triode_tile_p_mirrored | ringed pfet | 218.9 | 54.7 | 50.2 |
| triode_tile_p_bare, triode_tile_p_bare_mirrored | bare pfet in one n+ ring | 179.1 | 44.8 | 42.9 to 43.3 |

Run: `signoff run signoff/primitives.toml`, as above. A bare unit alone is 14.865 by 2.15 um (32.0 um2 for 7 um2 of gate), so the larger the array, the nearer each unit comes to that. A first draft of the ringed units kept only the implant's 0.125 um beyond the ring, and four of them at their LEF pitch put the rings 0.25 um apart against difftap.3 (0.27 um). The planted fault unit_tiling_margin puts that draft back, and signoff's drc fails on triode_tile with it.

## Unit array

The signed-off unit_array is the multiplier's divider. It holds M1, 31 bare triode units of w = 0.5 um and l = 14 um whose gates are gon and whose terminal is s1, and M2, binary groups of 1, 2, 4, 8 and 16 such units whose gates are g0 to g4 and whose terminal is s2. Every unit's other terminal is the common node d. The 62 units and one spare dummy fill a core of 7 columns by 9 rows in common centroid. The 1-unit group sits on the centre cell, every other group takes cells in pairs mirrored through the centre, and one cell of M1 shares the pair nearest the centre with the spare dummy, so M1's centroid lies 1/31 of a row from the centre and every other group's lies on it. A ring of 36 dummy units surrounds the core, and every dummy has its gate, source and drain on b. One p+ ring around all 99 units is b.

Each unit's d, g and s pads take met2 stubs to met3 tracks, one for each net in each column, which run down across the ring to met2 buses below it. So every unit of every group sees the same stub and via, and the drain and terminal buses are 1 um wide. The array bench holds s1 and s2 at vlo = 0.3 V and d at 0.35 V at the middle of their buses, where the pin labels sit. It steps through every code from 1 to 31, turns on gon and the bits of the code, and prints the worst over all codes of |31 I(s2)/I(s1) - code|, in units of one unit.

| corner | array.weight_error_lsb | worst code | error at code 31 | limit |
|---|---|---|---|---|
| tt | 0.0031 | 17 | -0.00077 | 0.1 |
| ss_hot | 0.0018 | 17 | -0.00045 | 0.1 |
| ff_cold | 0.0057 | 17 | -0.0014 | 0.1 |

Run: `.venv/bin/python studies/array/run.py`, which runs `signoff sim signoff/primitives.toml array --corner CORNER` at each corner on the netlist that Magic extracts with wire resistance (`parasitics = "rc"`). It writes the error of every code to studies/array/results.md and hingecells/analysis/array.json. The same bench on the schematic gives 2.9e-5 at tt (`signoff sim signoff/primitives.toml array --corner tt --schematic`), so nearly all of the error comes from the wiring. The budget of Release 0.2 (`make budget`) reads array.json and takes the worst figure over the corners divided by 31, 1.8e-4, as the divider ratio term of its slope row.

The planted fault array_msb_unit_missing gives the MSB group 15 units, for which the expected error is -1 LSB by hand at every code from 16 up. With the patch applied and the cells rebuilt (`git apply tests/faults/array_msb_unit_missing.patch && make`), `signoff sim signoff/primitives.toml array --corner CORNER` reads 1.0000 to 1.0001 LSB over the three corners, so the row fails. The row runs no mismatch, so these figures hold the layout, not the matching of the units.

### Landing points on the buses

The d, s1 and s2 buses are about 134 um long. A router that may join OTA B, the input conveyor and OTA C anywhere along them moves the slope, so the s1 and s2 pins are now a 2 um stretch of their bus near its middle, where this study lands them. studies/array/sense.py extracts the array with a node at each end of each bus and holds it between ideal amplifiers, each landed at the west end, the middle or the east end of its bus. The input conveyor feeds s1, OTA C senses s1 and s2 and feeds s2, and OTA B holds d. The figure is the slope error at w = 1 (code 31), against the 0.001 that the slope budget gives the layout's series resistance.

| landing points | tt | ss_hot | ff_cold |
|---|---|---|---|
| all at the middle, as the bench holds them | -2.5e-5 | -1.4e-5 | -4.6e-5 |
| each bus fed and sensed at its west end | -5.5e-5 | -3.2e-5 | -1.0e-4 |
| one feed or sense point at an end, the rest at the middle, worst | -4.5e-4 | -2.6e-4 | -8.2e-4 |
| s1 at the middle, s2 at the east end, each fed and sensed there | -1.2e-3 | -7.0e-4 | -2.2e-3 |
| worst of all 243 combinations | -1.9e-3 | -1.1e-3 | -3.4e-3 |

Run: `.venv/bin/python studies/array/sense.py`, which writes studies/array/sense.md, about 7 minutes on 2 cores. With every landing point at the middle the deck reads the bench's figure on signoff's own extraction within 0.04 %. OTA B senses s1 where OTA C does in every deck. The worst landing points exceed the share of 0.001 at every corner. Where d lands hardly matters (under 1e-6). You should land the input conveyor's wire and OTA C's s1 input together at the middle of s1, and OTA C's output wire and its s2 input together at the middle of s2, as separate wires that meet the bus at one point. The pins of s1 and s2 hold the router to that. Each is the 2 um of its bus nearest the middle with no met3 within reach over it, so the router lands on it through a via from met3, 1.55 um from the middle for s1 and 0.85 um for s2 in the signed-off array (`.venv/bin/python -m pytest tests/test_lef.py -s -k window_and_channel`). The study did not run those offsets, but they are a fiftieth of the half bus that the end-landing rows above span.

| cell | size | area_um2 | wiring_fF |
|---|---|---|---|
| unit_array | 134.885 by 32.85 um | 4431 | 536 |

## Matched pairs

The signed-off matched_pair is the pfet_01v8 input pair of OTA B and OTA C, and matched_pair_n the nfet_01v8 pair of OTA A, each 400/8 a device as the plan sizes the noise-sized pairs. Each device has 40 fingers of w = 10 um and l = 8 um, split into two halves of 20 fingers placed M1 M2 over M2 M1, so that each device's halves are point images about the quad's centre. A row of narrow dummies (w = 0.42 um, 20 fingers) lies above and below, a column of one-finger dummies left and right, and a dummy in each corner, all tied to b. A finger of 10 um keeps the diffusion on the quad's centre line within the 15 um of a tap that Magic's LU.2 and LU.3 ask, and 12.5 um already fails them. d1, d2, g1, g2 and s run on met3 tracks of equal length, which are the pins, and d1 and d2, and g1 and g2, get the same met2 and met3 area and via2 count.

The pair bench holds g1 at 0.3 V (vlo, the pfet pair's common mode), feeds the common source from vdd with 10 uA, holds both drains at vss, and steers g2 until the drain currents are equal. It prints the offset v(g2) - v(g1). The pair_n bench does the same with the gates at vdd/2 and the tail to vss. The rows take |mean| + 3 sigma over 40 fixed-seed mismatch samples at tt.

| cell | row | limit | 40 samples | 300 samples |
|---|---|---|---|---|
| matched_pair | pair_offset | 5 mV | 0.340 mV (sigma 0.111 mV) | 0.394 mV (sigma 0.131 mV) |
| matched_pair_n | pair_n_offset, a row of the project's own | 5 mV | 0.252 mV (sigma 0.084 mV) | 0.247 mV (sigma 0.082 mV) |

Run: `signoff run signoff/primitives.toml` for 40 samples, and `signoff sim signoff/primitives.toml pair --corner tt --samples 300` (and `pair_n`) for 300. Without mismatch the offset is under 1e-7 mV. A hand estimate agrees. The kit's combined models give the threshold a mismatch of sw_mm_vth0 over the root of w l of each finger, 5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8, and a device of 3200 um2 in all then has an offset sigma of the root of 2 times Avt over the root of 3200, or 0.146 mV for the pfet pair and 0.084 mV for the nfet pair.

| cell | size | area_um2 | wiring_fF |
|---|---|---|---|
| matched_pair | 351.63 by 29.17 um | 10257 | 1971 |
| matched_pair_n | 351.18 by 28.54 um | 10023 | 663 |

Run: `signoff run signoff/primitives.toml`, as above.

## Bias mirrors

The signed-off mirror_simple is a 1:1 nfet_01v8 mirror and mirror_simple_p a 1:1 pfet_01v8 mirror. Each device is two units of one finger, 2.5/16 for the nfet and 6/16 for the pfet, interleaved reference, copy, copy, reference in one row, with a narrow dummy above and below each unit, a full-width dummy at each end and a dummy in each corner, all tied to the ring b. The long gate keeps the drain-voltage error small, since the input diode sits at its own Vgs while the output is held at vdd/2. The mirror benches sweep the input from 1 uA to 15 uA and print the worst |iout/iin - 1|. At the top of this range the input of mirror_simple_p falls below vss at tt, ss_hot and both crossings, where only the bench's ideal source can hold it. No source on the supply can feed it 15 uA there, so its figures near 15 uA hold for an ideal source only.

| corner | mirror.ratio_error_pct | mirror_p.ratio_error_pct | limit |
|---|---|---|---|
| tt | 0.510 % | 0.557 % | 1 % |
| ss_hot | 0.666 % | 0.914 % | 1 % |
| ff_cold | 0.879 % | 0.577 % | 1 % |

Run: `signoff run signoff/primitives.toml`. The pfet figure is the project's row mirror_p_ratio, since the locked mirror_ratio holds the nfet mirror only. doc/crossings.md gives both at the two crossings. The first sizes, 4/8 and 8/8 a unit, missed with 2.05 % and 1.04 % at ff_cold (`signoff sim signoff/primitives.toml mirror --corner ff_cold` and `mirror_p`, after `.venv/bin/python -c "from hingecells.cells import MirrorSimple; MirrorSimple(w=4.0, l=8.0).write('build', overwrite=True); MirrorSimple(device='pfet', w=8.0, l=8.0).write('build', overwrite=True)"`, and `make` afterwards), because at 1 uA the units sit in weak inversion, where the 0.4 V between the diode's drain and the output moves the current by several percent a volt even at l = 8 um.

## Class-AB mirror

The signed-off mirror_class_ab is the sign circuit of the input conveyor. Its complementary input pair, nfet 160/2 (16 units of 10/2) and pfet 120/2 (12 units of 10/2), drains into in through cascodes of nfet 320/1 and pfet 120/1, biased by cn and cp. The inverting branch copies both devices into oinv, and the straight branch copies them into a cascoded pfet and a cascoded nfet mirror of the same sizes, whose copies meet at ostr. CMOS transmission gates of 5/0.5 pass ostr to out when sel is low and oinv when it is high. The units lie in three rows with dummies on every side. The nfet devices and their cascodes each sit in a p+ ring at vss, and the pfet devices sit beside their cascodes in an n+ ring at vdd. The transmission gates and the sel inverter close the nfet cascode row and the pfet row at its right end. Each group stands past a dummy slot of the size of the row's last mirror unit, 10/1 in the nfet cascode row and 10/2 in the pfet row, tied to the ring like every other dummy. So the mirror units at both ends of each row see a full-size dummy beyond them, the ring's end dummy on the left and the dummy slot on the right, and no mirror unit stands next to a switch or the inverter. Each device's units are interleaved with those of the other four devices of its side so that every device's centroid is the middle of its row. The sizes come from the schematic study in studies/mirror_ab, which runs candidate sizes at the three corners and at ss, -40 C, 1.62 V (`.venv/bin/python studies/mirror_ab/run.py`).

The mirror_ab bench holds in at vdd/2 with an ideal OTA A whose outputs rest on replica diodes of the input pair at 0.5 uA, makes cn and cp from replica stacks of kit devices, holds out at vlo = 0.3 V, and sweeps the input current past 30 uA both ways on each branch. For thd_db it then closes OTA A's loop around in with a gain of 1e4, drives a 1 kHz sine of 30 uA peak into in, and writes two whole periods after one of settling, 1024 points a period, for each branch. hingecells.measure.thd prints one figure a branch, straight first. Its rows hold with the bench's bias stacks, 1 uA into a 10/1 nfet diode over two 10/20 nfets in triode for cn, and 1 uA out of a 10/1 pfet diode under three 10/20 pfets in triode for cp. A lower cn fails mirror_ab_thd. With the nfet cascodes' sources at 0.10 V the inverting branch misses -60 dB at every corner.

OTA A is ideal in this bench. It drives the input pair's gates gn and gp through E sources with a flat gain of 10^4, with no pole of their own, no swing limit and no offset or mismatch, and the only pole of the closed loop is Cloop at its input node. So thd_db is the mirror's own distortion at nominal devices, not the distortion of the block that OTA A and the mirror form.

| corner | mirror_ab.ratio_error_pct | limit | thd_db, straight | thd_db, inverting | limit | mirror_ab.ratio_error_10na_pct (stretch) |
|---|---|---|---|---|---|---|
| tt | 0.212 % | 1 % | -71.1 dB | -67.4 dB | -60 dB | 14.7 % |
| ss_hot | 0.510 % | 1 % | -69.3 dB | -68.8 dB | -60 dB | 38.0 % |
| ff_cold | 0.250 % | 1 % | -70.9 dB | -64.4 dB | -60 dB | 7.8 % |

Run: `signoff sim signoff/primitives.toml mirror_ab --corner tt` (209 s), `--corner ss_hot` (279 s) and `--corner ff_cold` (277 s), the last two side by side, on the extracted netlist of the cell with the dummy slots at its row ends. Each figure equals, to the digits shown, the one that `signoff run signoff/primitives.toml` gave before the dummy slots were added (618 s in all on 8 cores). The stretch rows miss at every corner, mirror_ab_small at 10 nA and mirror_ab_thd_low against the paper's -80 dB. The worst THD, -64.4 dB on the inverting branch at ff_cold, comes from the difference between the nfet and the pfet half-cycle. studies/mirror_ab traces it to the drain mismatch of the nfet copies, which drain at vlo behind their cascodes.

A first attempt wrote OTA A's gate drive as B sources. Its 1 kHz run finished at tt but ran past 25 minutes at ss_hot and ff_cold and was stopped. The bench now writes the gate drive as polynomial E sources, as studies/mirror_ab recommends, and one corner of the whole bench takes 3.5 to 7 minutes on the extracted cell (402 s for `signoff sim signoff/primitives.toml mirror_ab --corner ff_cold` in the run before the dummy slots, 209 s to 279 s in the runs above).

| cell | size | area_um2 |
|---|---|---|
| mirror_class_ab | 382.7 by 78.455 um | 30025 |

Run: `signoff run signoff/primitives.toml --only drc,lvs,pex,lef`. The size is its lef item mirror_class_ab/size and the area is mirror_class_ab.area_um2 in build/signoff/primitives/report.json. The dummy slot adds one slot pitch, 2.26 um, to the nfet cascode row, which is the widest, so the cell grew from 380.44 by 78.455 um (29848 um2) with the switches at the row ends.

## Layout check

`.venv/bin/python -m hingecells.check` (run by `make layout-check`) passes every signed-off cell, and holds unit_array, matched_pair and matched_pair_n to their dummies as well. Its cases, each a damaged copy of a built cell, are listed in tests/cases/cases.toml, and the planted faults guard_ring_missing and dummy_missing show that the check fails when unit_array loses its ring or its top row of dummies.

## Further sizes

signoff/primitives.toml also holds these sizes of the same generators to drc, lvs, pex and lef. They carry no bench. A first run of the list found two faults in the generators, both now mended: the gate li bar did not cover the gate mcon when the gate contacts were centred away from it (triode_unit_f3), and a res_string body of 0.5 um left Magic a resistor 0.34 um long, under the 0.35 um that it extracts (res_string_min). The shortest body is now 0.35 um plus the two 0.08 um overlaps of the heads.

| cell | device | sizes |
|---|---|---|
| triode_unit_min | nfet_01v8 | w 0.42, l 0.15, 1 finger |
| triode_unit_f3 | nfet_01v8 | w 1.0, l 0.5, 3 fingers |
| triode_unit_f4 | nfet_01v8 | w 0.5, l 14, 4 fingers |
| triode_unit_p_min | pfet_01v8 | w 0.42, l 0.15, 1 finger |
| triode_unit_p_f2 | pfet_01v8 | w 2.0, l 1.0, 2 fingers |
| res_string_min | res_xhigh_po | w 0.35, l 0.51, 2 segments |
| res_string_w2p85 | res_xhigh_po | w 2.85, l 5, 3 segments |

Run: `signoff run signoff/primitives.toml`.


## Range corners

Every generator also builds the smallest and the largest size that its constructor takes, and signoff/primitives.toml holds each to drc, lvs, pex and lef. Where the largest depends on more than one field, the cell is the largest that the README's two computed limits (latch-up reach and ring length) still take.

| cell | generator | sizes | area_um2 |
|---|---|---|---|
| triode_unit_max, triode_unit_p_max | TriodeUnit | w 20, l 20, 32 fingers | 14816, 14905 |
| triode_tile_bare_min | TriodeTile | one bare unit of w 0.42, l 0.15 | 6.7 |
| triode_tile_max | TriodeTile | 1 by 8 ringed units of w 20, l 20, 32 fingers | 118520 |
| triode_tile_bare_max | TriodeTile | one bare unit of w 20, l 20, 32 fingers | 14802 |
| unit_array_min | UnitArray | one group of one unit of w 0.42, l 2.73, 1 by 1 core, one dummy ring | 125.9 |
| unit_array_max | UnitArray | the divider's groups, units of w 0.5, l 20, 31 by 7 core, three dummy rings | 28714 |
| matched_pair_min | MatchedPair | pfet, w 0.42, l 2, 2 fingers | 130.0 |
| matched_pair_max, matched_pair_n_max | MatchedPair | w 11, l 20, 64 fingers | 41841, 40982 |
| mirror_simple_min | MirrorSimple | nfet, w 0.42, l 0.5, ratio 1 | 111.5 |
| mirror_simple_max, mirror_simple_p_max | MirrorSimple | w 10, l 20, ratio 8 | 8244, 8445 |
| mirror_class_ab_min | MirrorClassAB | every unit w 0.42, l 0.5, 2 units a device | 2867 |
| mirror_class_ab_max | MirrorClassAB | the strong conveyor candidate, nfet 32 units of 10/4, pfet 10 units of 10/10, cascodes of l 4, switches and inverter of w 10 | 78166 |
| res_string_max | ResString | w 5.73, l 1000, 64 segments | 396520 |
| guard_ring_min, guard_ring_n_min | GuardRing | 0.63 by 0.63 um box | 2.1, 2.5 |
| guard_ring_max, guard_ring_n_max | GuardRing | 300 by 300 um box | 90499, 90565 |

Run: `signoff run signoff/primitives.toml --only drc,lvs,pex,lef`, area_um2 in build/signoff/primitives/report.json. With all 46 cells, drc took 376 s and lvs 28 s on this 8-core machine while other simulations shared it, and 412 s in the whole `signoff run signoff/primitives.toml` that followed.

The corner runs, and the probes of single cells before them, found three faults, each now refused at construction.

| size tried | what failed | now |
|---|---|---|
| GuardRing of 0.55 by 0.55 um | psdm.1 and nsdm.1, since the implant ring's hole was 0.30 um wide | the box takes at least 0.63 um, and a smaller one raises CellError naming the rule |
| GuardRing(kind="n") of 1000 by 1000 um | Magic's nwell.4 at four points on a 314.56 um grid, inside a well whose only taps are its ring | the box takes at most 300 um, which passes |
| MirrorClassAB with every length and count at its cap | drc took 621 s for one cell of 0.61 mm2, and the first corner list took 891 s of drc with it and 1000 um guard rings | lengths are capped at 10 um (4 um for cascodes), and a row over 1000 um raises CellError |

Earlier probes of single cells, run the same way from a scratch folder, set the other limits. `UnitArray(columns=7, rows=13)` gave 15 LU.2 errors and 7 by 11 passed, as the latch-up reach check now computes (16.32 um against 14.915 um). A tile of eight bare units of w 20, l 20 and 64 fingers in one ring 10.5 mm long kept KLayout's li.5 step busy for 1057 s, and Magic's extraction for lvs crashed on it with signal 11. A single unit of the same size passed drc in 18 s. That is why a tile, an array or a row of units is held to 1000 um.
