# Device data for the multiplier budget

The sympy budget in hingecells/analysis sizes the multiplier from simulated device figures rather than hand formulas. This study makes those figures. It runs single devices and small groups of units in ngspice on the SKY130 models at the corners of the sign-off, and writes them to hingecells/analysis/devices.json. The budget reads that file and nothing else from here.

You make the data file and results.md with one command from the top of the repository.

    .venv/bin/python studies/devices/run.py

The driver assembles each deck as signoff does. It takes the section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice for the process with whole include paths, swaps in the high or low resistor and capacitor files where the corner asks for them, and adds `.option seed=1`, `.temp` and `.param vdd`. It runs `ngspice -b` with one thread and `ngbehavior=hsa` in a temporary folder, three runs at a time. It stops with a non-zero exit and a message naming the deck and corner when ngspice fails, reports an error or leaves a figure unprinted, and when a bias misses its set current or voltage. The data file has sorted keys and 6 significant digits, so a second run writes the same bytes. A run takes about 6 minutes on 3 cores.

## Corners

The first three corners come from signoff/multiplier.limits.toml and ss_hot_low_res from signoff/multiplier.toml. points.toml adds the crossing ss_cold.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_hot_low_res | ss | 1.62 V | 85 C | low |
| ss_cold | ss | 1.62 V | -40 C | low |

## What is measured

points.toml lists every device and bias. To add a point, you add a `[[point]]` entry and run the driver again. Each point is `units` parallel instances of one w/l, written as repeated instance lines and never as `m=`. A point takes one of three biases.

| bias | how the device is held |
|---|---|
| gate | The drain sits \|vds\| from the rail, source and body sit at the rail (0 V for an nfet, vdd for a pfet), and the gate is set so that the device carries the set current. |
| source | Gate, drain and body are held, and the source is set so that the device carries the set current, as a current source from the rail would. |
| divider | The triode unit, with its gate at vdd, body at 0 V, source at vlo and drain 10 mV above it. |

The gate and source voltages are found without a high-gain loop, because such a loop settled on false solutions at the high-current ends (one pfet case put its gate at +1284 V and carried the current through the model's junctions). For bias gate, sweep.sp sweeps \|vgs\| from 0 V to 6 V with the drain held and gives a first guess for each current. For bias source, a current source feeds the source once for the first guess. operating.sp then holds all four terminals and Newton steps on gm (or gm + gmb + gds) bring every case to its set current within 1e-6. noise.sp holds the device at exactly those voltages for the noise, so every recorded figure of a point comes from one set of terminal voltages.

The drain current noise comes from `.noise` with the drain returned through a 0 V source and a 1 ohm current-controlled voltage source, so the output spectrum in V/sqrt(Hz) is the drain current noise in A/sqrt(Hz). The driver squares it. With all four terminals held, this is the short-circuit drain current noise. The analysis runs at one frequency a decade from 10 Hz to 1 GHz. kf and ef fit S(f) = white + kf / f^ef to 10 Hz, 100 Hz and 1 kHz after the white part is taken off. The white level is the lowest excess over the fitted flicker part at 10 kHz or above, among frequencies where the flicker part is under half the spectrum. The two steps repeat until they agree. The fit matches the simulated spectrum within 2e-7 up to the frequency of the white level at every point.

The white level is not taken at 1 MHz, as first planned, because the flicker corner of short devices at high current lies far above it. For nfet 10/0.5 at 100 uA at ff_cold the 1 MHz spectrum is 20.7 times the white level, and at 46 uA at tt it is still 9 times. Long devices at low current show the reverse, a rise toward 1 GHz (5.0 times the white level for pfet 10/8 at 10 nA at ss_cold), which the lowest-excess rule steps around. The spectrum itself is stored with every point, so you can integrate it directly.

| part | deck | what it runs |
|---|---|---|
| density | sweep.sp, operating.sp, noise.sp | nfet_01v8 and pfet_01v8, w = 10 um, l = 0.5, 1, 2, 4, 8 and 10 um, 10 nA to 100 uA at 3 points a decade, \|vds\| = 0.5 V, bias gate |
| points | sweep.sp, operating.sp, noise.sp | the named points of points.toml at every corner |
| divider | divider.sp | one 0.5/14 unit at vds = 10 mV for vlo = 0.15 V to 0.40 V in steps of 0.05 V, and M1 (31 units) with s1 at vlo and the other terminal swept from vlo down to 0 V in 10 mV steps |
| gate limits | gate_limit.sp | each copy and cascode at its vds with the gate 0.10, 0.15 and 0.20 V from the far rail (design review R19) |
| mismatch | mirror_mismatch.sp, pair_mismatch.sp | 200 samples at tt with section tt_mm of each copy point as a 1:1 mirror, and of both pairs |
| resistor | resistor.sp, resistor_mismatch.sp | res_xhigh_po_5p73 at l = 20 and 50 um with both model sets, and 200 pairs of l = 50 um |
| stages | stage.sp | each cascoded copy stage of the conveyor candidates at 0.25 uA to 32 uA, with the cascode's drain swept from 0.05 V to vdd - 0.05 V in 25 mV steps |
| hand check | noise_check.sp | a 1 kOhm resistor and one strong-inversion device through the same noise sense |

A stage is a copy under its cascode, as mirror_class_ab draws them, with the cascode gates biased by the sections "Bias cn" and "Bias cp" of benches/mirror_ab.sp, which the driver reads from the bench itself. At each current a diode-connected stage sets the gate, and a second stage on that gate has its cascode's drain swept. Its current at two drain voltages gives the copy error between a main device and its copy directly, including the region near 0.3 V where the nfet cascode leaves saturation, which a first-order gds step misses. The budget reads these curves for the half-cycle gain difference D.

The mirror decks follow studies/second_review/mirror_mismatch.sp. A current source feeds the diode, and the copy drain is held at the diode voltage by a buffer and a 0 V sense source. A pair sample feeds both halves from one tail of twice the point's current, with the gates at the point's gate voltage and both drains held at the point's drain voltage.

The kit's device subcircuits carry all 48 of their bin models, and ngspice copies them into every instance at about 0.85 MB each. 200 samples of a 40-unit pair in one deck would need about 13 GB. The driver therefore runs the 200 samples of a point in batches of at most 1600 device instances, and batch k runs with `.option seed=k`. The batches are 3 to 10 a point, and the driver checks that no two samples came out equal.

## The data file

Keys inside every section are sorted. Lengths, voltages and temperatures used as keys are written with Python's `:g` format, so l = 1 um is "1" and vlo = 0.30 V is "0.3". w and l are in um and temperatures in C, as the kit and the corners give them. Every other value is in SI units.

| key | contents |
|---|---|
| generated | the command that writes the file, and a note not to edit it by hand |
| models | the library and section used at each corner, the mismatch section, the kit's other set used for the resistor, and the ngspice version and settings |
| corners | process, vdd (V), temp (C), res, cap and the conditions in words, by corner |
| density | density[corner][device][l] is the list of the sweep's points in rising current |
| density_omitted | the sweep points left out because they need \|vgs\| beyond vgs_limit (6 V) |
| points | points[name] holds the point's device, w, l, units, bias settings and conditions, and one table of fields for each corner name |
| mismatch | mismatch[name] at tt |
| resistor | the resistor figures below |
| stages | stages[name] holds the copy's and the cascode's size, the currents and the conditions, and for each corner drain (the swept node voltages, V), diode (the gate node at each current, V, an absolute node voltage for both types) and current (for each current, the copy stage's current at each drain voltage, A) |

Each density point and each corner of a named point holds these fields. Currents, conductances, capacitances and noise are those of the whole device, all units together. The pfet values carry flipped signs so that both types read alike. id, vgs, vds and vth are then positive in normal operation, and vbs is negative with the source-body junction reverse biased.

| field | unit | meaning |
|---|---|---|
| id | A | drain current, as the device carries it at the recorded voltages |
| vgs, vds, vbs | V | terminal voltages against the source |
| gate, drain, source, body | V | node voltages as simulated, without flipped signs, on named points only |
| vth, vdsat | V | BSIM4 threshold and saturation voltage of one unit |
| gm, gds, gmb | S | transconductance, output conductance, body transconductance |
| gm_over_id | 1/V | gm / id |
| cgg | F | total gate capacitance |
| cgs, cgd, cgb | F | gate capacitance to source, drain and body, as positive values (BSIM4 prints them negated) |
| white | A^2/Hz | white drain current noise |
| white_frequency | Hz | the frequency at which white was taken |
| kf, ef | A^2/Hz x Hz^ef, none | the flicker part kf / f^ef of the drain current noise |
| noise | Hz, A^2/Hz | the simulated spectrum as [frequency, density] pairs |
| noise_fit_error | none | largest relative error of the fit up to white_frequency |

Some named points hold more.

| point | key | meaning |
|---|---|---|
| pairs | tail_headroom | V, vdd minus the source for a pfet pair, the source itself for an nfet pair |
| divider_unit | conductance | S, id / vds of one unit by vlo |
| divider_unit | m1_curve | [v_terminal, current] pairs by vlo, the current in A flowing out of M1's other terminal as it falls from vlo to 0 V |
| copy and cascode points | current_at_gate_limit | A, the drain current with the gate the keyed step in V from the far rail, at the point's vds |

The fields of divider_unit are taken at vlo = 0.30 V and vds = 10 mV.

A mismatch entry holds these fields.

| field | unit | meaning |
|---|---|---|
| samples, batches, samples_per_batch | none | 200 samples in batches, batch k with seed k |
| seed | none | the seed of the first batch |
| sigma_copy | none | standard deviation of the copy current over the diode current (of the second half over the first for a pair) |
| mean_copy_error | none | mean of that ratio less 1 |
| sigma_vth | V | standard deviation of one whole device's threshold, the mean of its units' vth |
| gm_over_id | 1/V | of the diode (the first half for a pair), the mean over the samples |
| sigma_copy_from_vth | none | sqrt(2) gm_over_id sigma_vth |
| copy_over_vth_estimate | none | sigma_copy over sigma_copy_from_vth |
| sigma_beta | none | sqrt(max(0, sigma_copy^2 / 2 - (gm_over_id sigma_vth)^2)), the current-factor sigma of one device |
| sigma_offset, mean_offset | V | pairs only, the current difference of the halves divided by the mean gm of one half |

The resistor section holds these keys.

| key | meaning |
|---|---|
| lengths | the two lengths in um |
| simulated | R in ohm at each corner with the combined set, one value a length in the order of lengths |
| split | body_per_square (ohm for each drawn square of 5.73 um), head (ohm, one end) and sheet_parameter (the corner's sw_sky130_fd_pr__res_xhigh_po_rs) from the two lengths |
| combined_temperature, combined_temperature_ratio | R with the combined set at tt at -40, 27 and 85 C, and its ratio to 27 C |
| kit_set, kit_set_ratio, kit_set_split | the same with $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice |
| tc1, tc2, tnom | the coefficients ngspice applies in the kit set, for silicon figures |
| coefficients | tc1, tc2 and tnom as each model file states them, with the file and a note |
| mismatch | sigma_ratio and mean_ratio_error of R2/R1 for two l = 50 um resistors, samples and seed |

## Results

results.md holds the tables of every point at every corner, the pair sources, the divider, the gate limits, the mismatch and the resistor. The figures below come from it.

The copy mismatch agrees with sqrt(2) gm/Id sigma_vth within 20 % at every point. The ratio of sigma_copy to that estimate runs from 0.986 (copy_n_10_2x16) to 1.086 (copy_n_10_4x32) on the copies and is 1.11 and 1.12 on the two pairs. The kit's mismatch is a threshold shift only (a delvto with AGAUSS), so the current factor is zero in the models. The sigma_beta in the file, 0 to 0.21 %, is therefore what the first-order estimate and the sampling error of 200 samples leave over, and not a mismatch of beta.

The combined set does not move the resistor with temperature. R at l = 50 um reads 0.9999 and 0.9998 of its 27 C value at -40 and 85 C. The kit set reads 1.1101 and 0.9242, within 5e-4 of 1 + tc1 dT + tc2 dT^2 with its tc1 = -1.47e-3, tc2 = 2.7e-6 and ngspice's default TNOM of 27 C, since the file's tnom line is commented out. The combined set's model file states a different body coefficient, tc1 = -1.47e-3 - 5e-7 rs (-2.47e-3 at tt) about tnom = 25 C, which ngspice drops. Applied by hand it would give 1.178 and 0.866. The data file's top-level tc1, tc2 and tnom are the kit set's, which ngspice applies and this study checks. The combined set's tc1 is stored beside them, evaluated at each corner.

The combined set has a resistor mismatch model. Two l = 50 um resistors give a sigma of R2/R1 of 0.396 % over 200 samples, against 0.388 % from the kit's body coefficient of 4.64 % / sqrt(w l) times sqrt(2).

Three density points are left out. pfet_01v8 10/8 at 100 uA with \|vds\| = 0.5 V needs more than 6 V of \|vgs\| at tt, ss_hot and ss_hot_low_res. At ss_cold it needs 4.25 V. Points far past the supply like these are kept wherever the model reaches them, and their vgs shows it, so you should read the high-current end of the long devices with that in mind.

## Hand checks

Weak inversion. The slope of vgs against ln(id) over the first three points of the nfet_01v8 10/2 sweep at tt gives n = 1.523. At 21.5 nA, id / (n kT/q) gives gm = 5.468e-7 S against the simulated 5.472e-7 S, a ratio of 1.001.

Noise sense. noise_check.sp measures a 1 kOhm resistor through the same 0 V source and 1 ohm transresistance as the devices. It reads 1.6576e-23 A^2/Hz, which is 4kT/R to 5 digits. A missing square or a wrong unit count would show here as a factor of 2 or more.

White noise. The kit's own thermal noise model sits well above the long-channel formulas, and the data carries that.

| point | simulated white | formula | formula value | ratio |
|---|---|---|---|---|
| nfet 10/2, 21.5 nA, weak inversion | 1.204e-26 A^2/Hz | 4 k T (n/2) gm | 6.909e-27 A^2/Hz | 1.74 |
| nfet 10/8, 10 uA, vgs - vth = 0.26 V, vdsat = 0.23 V at vds = 0.5 V | 2.664e-24 A^2/Hz | 4 k T (2/3) gm | 8.362e-25 A^2/Hz | 3.19 |
| the same device with tnoimod = 0 set by altermod | 9.763e-25 A^2/Hz | 4 k T (2/3) gm | 8.362e-25 A^2/Hz | 1.17 |

The kit's nfet_01v8 and pfet_01v8 both use tnoimod = 1, the holistic thermal noise model, the nfet with rnoia = 0.94, rnoib = 0.26, tnoia = 1.5e7 and tnoib = 9.9e6, the pfet with rnoia = 0.69, rnoib = 0.34, tnoia = 2.5e7 and tnoib = 0. Switched to the charge-based tnoimod = 0, the nfet comes within 17 % of 4 k T (2/3) gm, so the factor of 3.2 belongs to the kit's model and not to the measurement. The pfet was not switched. Any noise estimate from 4 k T gamma gm with gamma = 2/3 therefore falls short of what signoff's noise bench will simulate, by about 1.7 in weak inversion and 3 in strong inversion.

## What was not simulated

No junction areas or perimeters are given to the devices (ad, as, pd and ps stay at the kit's default of 0), so drain and source junction capacitance and leakage are missing, as in the repository's netlists before extraction. The noise is the drain current noise of one device with its terminals held, with no induced gate noise and no noise of a bias source. The mismatch runs at tt only, and the mirrors are bare 1:1 mirrors without cascodes or the class-AB pair. Process Monte Carlo (section mc) was not run. The resistor was run only at the two lengths and one bias, and its kit set only at tt with typical passives. The density sweep holds \|vds\| at 0.5 V, so its high-current points at long lengths sit in triode, as their vdsat shows.
