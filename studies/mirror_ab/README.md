# mirror_class_ab at transistor level

This study draws the multiplier's sign circuit, mirror_class_ab, at transistor level before its layout, and runs it in plain ngspice at the corners of signoff/primitives.limits.toml and at the crossing ss, -40 C, 1.62 V. You make every figure with one command from the top of the repository.

    .venv/bin/python studies/mirror_ab/run.py

The driver assembles each deck as signoff does (the section of the kit's combined library, `.option seed=1`, the temperature, `.param vdd`, then the cell), runs `ngspice -b` with signoff's settings (one thread, `ngbehavior=hsa`) in a temporary folder, four runs at a time, and writes results.md. It stops with a non-zero exit when ngspice fails or reports an error, or when mirror_class_ab.spice no longer matches the table in netlist.py. It takes about an hour.

| file | contents |
|---|---|
| mirror_class_ab.spice | the cell, `.subckt mirror_class_ab in gn gp out sel cn cp vdd vss`, written by `.venv/bin/python studies/mirror_ab/netlist.py` |
| netlist.py | the device table: k, w, l and nets of every device |
| transfer.sp | DC sweep of the input current on one branch, the 10 nA ratio and the operating points |
| thd.sp | 1 kHz, 30 uA peak sine on one branch |
| thd_post.py | the study's own THD of the files the bench writes, harmonics 2 to 9 |
| run.py | the driver |

## The circuit

The input pair Mn1 and Mp1 meets at in through the cascodes Mnc1 and Mpc1. The inverting branch copies both devices into oinv, which therefore sinks i. The straight branch copies In into the cascoded pfet mirror Mp4 and Mp5 and Ip into the cascoded nfet mirror Mn4 and Mn5, whose copies meet at ostr, which therefore sources i. Each mirror diode takes its gate from the drain of its cascode, so the diode's drain and the copy's drain both sit one cascode Vgs from cn or cp. Every main device and copy is 16 x 10/2 (nfet) or 12 x 10/2 (pfet), every cascode 32 x 10/1 (nfet, W/L 320) or 12 x 10/1 (pfet). Transmission gates of 10/0.5 devices and one inverter select ostr at sel = 0 and oinv at sel = 1. The quiescent current is 0.5 uA a device, 2.5 uA from vdd for the cell.

The nfet copies decide the design. A copy cascode drains at 0.3 V while Mnc1 drains at vdd/2, so 0.3 V must hold the main device's Vds at 30 uA and the cascode's Vds at 1 uA, with the cascode's Vgs swing over that range between them. The wide cascode keeps that swing small, and cn must track the corners inside a window of about +-50 mV.

The unselected branch node has no DC path. During the sine it swings from rail to rail, wherever its two cascoded stacks push it. With 0.15 um switches the off gate leaked into out (the inverting branch's worst ratio at ss_hot moved from 0.50 % to 0.55 %); with 0.5 um switches the selected branch gives the same figures whether that node floats or is held at 0.3 V, as results.md shows.

The drawn cell hingecells.cells.MirrorClassAB keeps these devices but narrows the switches to 5/0.5 and draws the inverter as 1/0.5 and 2/0.5. This study was not re-run with those switches. signoff's mirror_ab bench runs the drawn cell after extraction, and doc/characterisation.md gives its figures.

## The benches

OTA A is ideal: gn = vgn0 + A (v(in) - vdd/2) and gp = vgp0 + A (v(in) - vdd/2), with vgn0 and vgp0 from diode replicas of Mn1 and Mp1 at 0.5 uA and A = 1e4 unless stated. For the DC figures the decks solve the same equations with the offset gn - vgn0 as the swept variable and in set to vdd/2 + offset/A, because a current sweep through the closed loop made ngspice fall back to gmin stepping at most points. For the sine the loop is closed around in, and a capacitor of A x 0.5 pF from the input node to vdd/2 makes in the loop's dominant pole. That capacitor takes a little of the input current, so the decks record the current that reaches in and results.md gives its own THD beside the output's.

cn and cp come from small replicas in benches/mirror_ab.sp, which the study decks reuse: a cascode unit as a diode over two 10/20 nfets in triode with 1 uA for cn, and the pfet equivalent with three 10/20 pfets for cp. The windows in results.md are what the multiplier's own bias must meet at each corner.

benches/mirror_ab.sp is the signoff bench, drafted in this study. It instantiates mirror_class_ab by name, takes {vdd}, prints ratio_error_pct and ratio_error_10na_pct (the worse branch), and writes mirror_ab_thd_0.txt (straight) and mirror_ab_thd_1.txt (inverting), two whole periods of i(vout) and i(vport) on a grid of 1024 points a period. `.venv/bin/python studies/mirror_ab/thd_post.py [folder]` reads them (from $SIGNOFF_DIR without an argument) and prints thd_db, the worse branch. Signoff itself reads them with hingecells.measure.thd, one figure a branch. The deck switches OTA A between its two forms with a mode source, and takes 55 to 95 s a corner on the schematic. Keep its gate sources as E sources: written as B sources, its 1 kHz run stalled at ff_cold and ss_cold.

## What the figures say

Both binding rows hold at every corner and at the crossing: the ratio error is at most 0.50 % (ss_hot) and the THD at most -64.5 dB (ff_cold), both on the inverting branch. Both stretch rows miss.

- mirror_ab_small reads 6 % to 38 %. At rest the copy cascodes that drain at 0.3 V have only tens of mV across them, because cn is set for the main devices at 30 uA, so at tt Mn2 drains 13 mV below Mn1 and carries 0.4 % less. out is then off by 0.6 nA to 3.8 nA, against the 0.1 nA the row allows at 10 nA.
- mirror_ab_thd_low reads -64.5 dB to -69.7 dB. On the inverting branch the static and the 1 kHz THD agree, so the distortion is the difference in gain between the nfet and the pfet half-cycle, set by the same drain mismatch of the nfet copies. On the straight branch the 1 kHz run is 3 to 7 dB worse than the static transfer, because the signal current also charges the gates of the two mirror diodes.

## What was not simulated

No mismatch samples were run, so the half-cycle gain difference over mismatch (design review R19 and R21) is still open. The netlist gives no drain and source areas, as the form that lvs accepts, so junction capacitance and leakage are missing until extraction. OTA A has no swing limit, bandwidth or offset here; results.md gives the gate voltages it must reach. The multiplier's own cn generator, noise, the other crossings and the layout were not simulated.
