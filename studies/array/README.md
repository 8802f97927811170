# Unit array figures for the multiplier budget

The multiplier's divider is unit_array, M1 of 31 triode units between d and s1 and M2's binary groups between d and s2. This study gives the budget two things that the locked row array_weight_error does not keep: the array bench's error at every code and corner, and the slope error that each landing point of the amplifiers on the array's buses leaves.

## Weight errors

You make hingecells/analysis/array.json and results.md with one command from the top of the repository, after `make`.

    .venv/bin/python studies/array/run.py

The driver runs `signoff sim signoff/primitives.toml array --corner CORNER` at each corner of signoff/primitives.limits.toml, one after another, on the netlist that Magic extracts with wire resistance. benches/array.sp steps through the codes 1 to 31 and writes the decoded bits and the error of each code, 31 I(s2) / I(s1) minus the code, to array_error.txt in its run folder. The driver reads that record, checks that each code turned on its own bits, checks that the worst error equals the figure in signoff's values.csv, and writes the errors with 6 significant digits. It stops with a non-zero exit and a message when signoff fails or a record is missing or garbled. A run takes about 10 s.

The budget (`make budget`) reads array.json through hingecells.analysis.data.load_array and takes the worst weight_error_lsb over the three corners, divided by 31, as the divider ratio term of the slope row. The budget's corner ss_hot_low_res has no array bench, so it takes the same worst figure.

## Landing points

    .venv/bin/python studies/array/sense.py

The d, s1 and s2 buses are met2, 1 um wide and pinned at their full length, so a router may join OTA B, the input conveyor and OTA C anywhere along them. The driver flattens build/gds/unit_array.gds, drops the units' labels and the pin shapes, and extracts it with Magic's resistance extraction under the commands that `signoff extract` runs. It adds a plain label near each end of each current bus after the ports are made, so that extresist keeps a node there. ext2spice writes such a label under its net's name and shorts it to the middle, so the driver takes the wire resistors from extresist's own file and the devices from the netlist.

Each deck holds the extracted array between ideal amplifiers. OTA B holds d at vlo + 50 mV at its landing point. The input conveyor feeds s1 at one point while OTA C senses s1 at another, and an amplifier sets the fed current so that the sense point sits at vlo = 0.3 V. OTA C's output pair feeds s2 at one point, and an amplifier sets that current so that s2's sense point follows s1's. Every landing point takes the west end, the middle or the east end of its bus, which gives 243 combinations at each corner, two ngspice runs at a time.

First the driver runs benches/array.sp itself on this netlist, with the ports at the middle of each bus, and stops unless it reads signoff's figure from array.json within 1 %. The amplifiers have a gain of 1e5 and rest their outputs on vlo. A gain of 1e7 left the currents inside ngspice's convergence tolerance and gave false errors of up to 1.5 LSB, so the driver refuses any case above 0.5 LSB and runs the worst case again at a gain of 1e4, which must agree within 1e-4 LSB at every code. sense.md gives the figures. A run takes about 7 minutes on 2 cores.
