# hingecells

hingecells is a Python library of typed layout primitives and the analog neuron blocks built from them, on SKY130 and, later, IHP SG13G2. You describe a cell once, as a dataclass whose fields are its sizes, and the library writes its SPICE netlist, its GDS and its LEF. Devices are drawn with klayout.db from the project's own rule tables. The reference block is the digitally weighted multiplier of a published 0.18 um neuron processor ("Design of an Analog-Digital Processor for Integrated Implementation of Neural Networks in Low-Power Systems", section 2.1).

## Set-up on a fresh machine

You need the machine's EDA tools on PATH (ngspice, Magic, Netgen, KLayout and `signoff`), Python 3.11 as `python3`, GNU make, and `PDK_ROOT` pointing at the kits. Then two commands do everything.

| command | what it does |
|---|---|
| `make` | creates the virtual environment `.venv`, installs the package and klayout, numpy, scipy, sympy and pytest into it from the Python package index, and builds every view into `build/gds`, `build/spice` and `build/lef` |
| `make test` | runs the tests with pytest in `.venv` |

The other targets work on what `make` built.

| command | what it does |
|---|---|
| `make views` | copies the netlists and LEF just built into `views/`, where they are committed |
| `make checks` | runs the project's layout checks on the built GDS, for what signoff's lvs cannot see |
| `make layout-check` | runs only the guard ring and dummy check, which the planted faults of the rings and dummies use |
| `make budget` | prints the multiplier's sympy budget, every row at every corner for each candidate topology, from the committed device data (doc/multiplier.md) |
| `make signoff` | runs `signoff run` on every configuration, even after one fails, then prints each configuration's verdict at the end and exits non-zero if any run failed |

## Using the cells

Run your own scripts with the project's interpreter, `.venv/bin/python`, because the package and klayout are installed there and not in the system Python.

```python
from hingecells.cells import TriodeUnit

unit = TriodeUnit(device="nfet", w=0.5, l=14.0, fingers=1)
unit.write("mine")           # mine/spice, mine/gds and mine/lef
print(unit.spice())
```

A cell is frozen once it is built, and every field is checked then. To get another size, build a new cell or use `dataclasses.replace(unit, w=1.0)`, which checks the new fields again. Each constructor raises `CellError` for a size of the wrong type, off the 5 nm grid, under the kit's minimum, over the generator's maximum, or not finite (NaN or infinity). numpy numbers are taken like Python numbers.

`build/` holds only what `make` builds, and `make` overwrites it. Write your own cells into a folder of your own. `Cell.write` refuses to replace a netlist that describes another size or form under the same name, so two sizes written under one name raise `CellError`. Give the second one a `variant`, or pass `overwrite=True` when you mean to replace it. `make` itself refuses a build list that holds two different cells under one name.

## Cells

| cell | fields | ports | drawn as |
|---|---|---|---|
| `TriodeUnit(device="nfet")` (triode_unit) | device, w, l, fingers, ring | d g s b | one nfet_01v8 in its own p+ guard ring, which is the body tie at vss |
| `TriodeUnit(device="pfet")` (triode_unit_p) | device, w, l, fingers, ring | d g s b | one pfet_01v8 in an n-well with an n+ guard ring |
| `TriodeUnit(ring=False)` (triode_unit_bare, triode_unit_p_bare) | device, w, l, fingers, ring | d g s | the same device without a ring, for arrays that one ring encloses; its netlist still has the body terminal b |
| `TriodeTile` (triode_tile and its forms) | unit, columns, rows, mirror | d0 g0 s0 ... b | units abutted at their LEF pitch, with every second column and row flipped when mirror is set |
| `UnitArray` (unit_array) | unit, groups, columns, rows, dummy_rings | d s1 s2 gon g0 g1 g2 g3 g4 b | the multiplier's divider: M1 (31 units, gate gon, terminal s1) and M2's binary groups of 1 to 16 units (gates g0 to g4, terminal s2) in common centroid, with a ring of dummies and one p+ ring |
| `MatchedPair(device="pfet")` (matched_pair) | device, w, l, fingers | d1 d2 g1 g2 s b | two pfet_01v8, M1 and M2, as a common-centroid quad M1 M2 over M2 M1 with dummies on all four sides, in an n+ ring in an n-well that is b |
| `MatchedPair(device="nfet")` (matched_pair_n) | device, w, l, fingers | d1 d2 g1 g2 s b | the same with nfet_01v8 in a p+ ring |
| `MirrorSimple(device="nfet")` (mirror_simple) | device, w, l, ratio | in out s b | a 1:ratio nfet_01v8 mirror: a reference of two units and a copy of 2 ratio units interleaved symmetrically in one row, with dummies on every side, in a p+ ring that is b |
| `MirrorSimple(device="pfet")` (mirror_simple_p) | device, w, l, ratio | in out s b | the same with pfet_01v8 in an n+ ring in an n-well |
| `MirrorClassAB` (mirror_class_ab) | nfet and pfet sizes and units, cascode lengths and units, switch_w, inverter_w | in gn gp out sel cn cp vdd vss | the sign circuit: a cascoded complementary input pair driven on gn and gp, whose drains meet at in, with an inverting branch that sinks the input current and a straight branch that sources it through a second cascoded mirror pair; sel = 0 passes the straight branch to out. cn and cp bias the cascodes and come from the block. Its rows hold with the bench's bias stacks, 1 uA into a 10/1 nfet diode over two 10/20 nfets in triode for cn, and 1 uA out of a 10/1 pfet diode under three 10/20 pfets in triode for cp. A lower cn fails mirror_ab_thd. With the nfet cascodes' sources at 0.10 V the inverting branch misses -60 dB at every corner. Three rows of units with dummies on every side, two in p+ rings at vss and one in an n+ ring at vdd. The transmission gates and the sel inverter close the nfet cascode row and the pfet row, each past a dummy slot of the row's mirror unit size (10/1 and 10/2), so the end mirror units of every row see a full-size dummy on both sides. 382.7 by 78.455 um, 30025 um2 (`signoff run signoff/primitives.toml --only drc,lvs,pex,lef`, lef size and report.json mirror_class_ab.area_um2). Its bench mirror_ab drives the input pair's gates through ideal sources, a flat gain of 10^4 with no pole, no swing limit and no mismatch, so the bench's thd_db is the mirror's own distortion and not the block's |
| `GuardRing(kind="p")` (guard_ring) | kind, width, height | ring | a closed p+ ring in the substrate around an empty box |
| `GuardRing(kind="n")` (guard_ring_n) | kind, width, height | ring | a closed n+ ring in an n-well |
| `ResString` (res_string) | w, l, segments | a b t1 ... sub | res_xhigh_po segments in series with a dummy at each end, in a p+ ring tied to sub |

Every cell also takes `variant`, a suffix that names a second size of the same generator, so that one library can hold several sizes. It is lower-case letters and digits in words joined by single underscores.

A bare unit is never signed off alone. Its netlist keeps the body terminal b, but its layout draws no body tie, so lvs of a bare unit by itself fails on its ports. It is signed off inside the cells that ring it, the bare triode tiles and the unit arrays, and the build list holds no bare unit of its own (a test keeps it so). A tile or array names its unit subcell by the unit's size, such as triode_unit_bare_w0p5_l14_f1, so two sizes read into one layout stay two cells.

A unit array's groups must fit its core, and each unit must leave room between its pads for a met3 track of every net. Both are checked when you construct the array, and a group named like a reserved net (d, b or dummy, in any case) or like a port of another role is refused, since SPICE does not tell case apart.

### Ranges of the fields

Lengths are in um and lie on the kit's 5 nm grid. Every size inside these ranges passes signoff's drc and lvs, because the build list holds the smallest and the largest size of each generator (the cells named `_min` and `_max` in signoff/primitives.toml), and a size outside them raises `CellError` when you construct the cell.

| cell | field | range |
|---|---|---|
| TriodeUnit | device | `"nfet"` or `"pfet"` |
| TriodeUnit | w | 0.42 to 20 |
| TriodeUnit | l | 0.15 to 20 |
| TriodeUnit | fingers | 1 to 32 |
| TriodeUnit | ring | True or False |
| TriodeTile | unit | a TriodeUnit |
| TriodeTile | columns, rows | 1 to 8, with the tile at most 1000 um a side |
| TriodeTile | mirror | True or False |
| UnitArray | unit | a bare nfet TriodeUnit, long enough for a met3 track of each net between its pads |
| UnitArray | groups | a tuple of `Group(name, units, gate, terminal)`, which names the ports, with every unit inside the core |
| UnitArray | columns | 1 to 31, odd, the core without its dummies, with the ring at most 1000 um long |
| UnitArray | rows | 1 to 11, odd, with the default unit (0.5/14) and one ring of dummies, and in general as many as keep every diffusion within LU.2 of the ring |
| UnitArray | dummy_rings | 1 to 3, with the core rows and twice the dummy rings at most 13 with the default unit |
| MatchedPair | device | `"pfet"` or `"nfet"` |
| MatchedPair | w | 0.42 to 11, the width of one finger |
| MatchedPair | l | 2 to 20 |
| MatchedPair | fingers | 2 to 64, even, the fingers of each device |
| MirrorSimple | device | `"nfet"` or `"pfet"` |
| MirrorSimple | w | 0.42 to 10, the width of one unit |
| MirrorSimple | l | 0.5 to 20 |
| MirrorSimple | ratio | 1 to 8 |
| MirrorClassAB | nfet_w, pfet_w, switch_w, inverter_w | 0.42 to 10, the width of one unit |
| MirrorClassAB | nfet_l, pfet_l | 0.5 to 10 |
| MirrorClassAB | nfet_cascode_l, pfet_cascode_l | 0.5 to 4 |
| MirrorClassAB | nfet_units, nfet_cascode_units | 2 to 32, even |
| MirrorClassAB | pfet_units, pfet_cascode_units | even, from 2 to 32, and equal to each other |
| GuardRing | kind | `"p"` or `"n"` |
| GuardRing | width, height | 0.63 to 300, the inner box |
| ResString | w | 0.35, 0.69, 1.41, 2.85 or 5.73, the widths that Magic extracts as a sized res_xhigh_po |
| ResString | l | 0.51 to 1000, the length of each segment's body |
| ResString | segments | 2 to 64 |

Two limits depend on more than one field, so the generators of tiles and arrays compute them when you construct the cell.

| limit | cells | what is refused |
|---|---|---|
| latch-up reach | UnitArray, TriodeTile of bare units | a diffusion more than 14.915 um from the contacts of the ring around it, the reach that Magic's LU.2 (n+ diffusion to p+ tap) and LU.3 (p+ diffusion to n+ tap) grow from each tap contact. With the default 0.5/14 unit, the core rows and twice the dummy rings add up to 13 at most, so a 7 by 11 core with one ring of dummies is taken and 7 by 13 is refused |
| ring length | UnitArray, TriodeTile, MirrorSimple, MirrorClassAB | a ring, a tile or a row of units longer than 1000 um on a side. KLayout's li.5 check takes time that grows with the square of the contacts in one li ring, and a 10.5 mm ring held it for 18 minutes in a probe of one tile that doc/characterisation.md describes |

The caps on the single fields have reasons of their own. A triode unit 20 um wide keeps its diffusion within LU.2 and LU.3 of its own ring, and 20 um is the longest gate that the plan draws. 32 fingers are the half of the largest matched pair. The matched pair's 11 um finger keeps the quad's centre line within LU.2 and LU.3. The class-AB mirror's copies reach the 10 um gate of the longest conveyor candidate in hingecells/blocks/sizing.py, and the row length limit then takes that candidate (nfet 32 units of 10/4, pfet 10 units of 10/10, cascodes 10/4) with rows of 851 to 874 um (`hingecells.cells.rows.row_length` of each row of the cell mirror_class_ab_max in hingecells/build.py).

### Pins

Every pin takes at least one via1 with its enclosures (via.4a and via.5a below it, m2.4 and m2.5 above it). The LEF names the layer on which each pin is meant to be reached.

| cell | pins on met2 or met3 | pins on met1 |
|---|---|---|
| triode_unit, triode_unit_p and their sizes | d, g, s, each a pad over a via1 | b, the ring |
| triode_unit_bare, triode_unit_p_bare | d, g, s | none |
| triode tiles | dk, gk, sk of each unit k | b, the first unit's ring or the tile's ring |
| unit_array and its sizes | d, gon and g0 to g4, each a bus below the ring at its full length, and s1 and s2, each a 2 um stretch of its bus near the middle | b, the ring's left side |
| matched_pair, matched_pair_n | d1, d2, g1, g2 and s on met3 tracks over the quad | b, the ring |
| mirror_simple, mirror_simple_p | s on a bus below the ring, in and out on buses above it | b, the ring's left side |
| mirror_class_ab | in, gn, gp, out, sel, cn and cp, each a bus between or beside the rings | vss and vdd, the left side of the lowest ring of each |
| guard_ring, guard_ring_n | none | ring |
| res_string and its sizes | a, b and every tap, each a pad over a via1 | sub, the ring |

Pins inside a ring are lifted to met2, because the ring's met1 closes them in and no met1 route can reach them from outside. The array's s1 and s2 pins mark where OTA B and OTA C must land. A feed or a sense at one end of a 135 um terminal bus moves the multiplier's slope by up to 3.4e-3 at ff_cold, against 4.6e-5 at the middle (studies/array/sense.md), and the budget's share for layout series resistance is 0.001.

#### Obstructions and pin access in the LEF

The LEF of a cell obstructs its whole outline on every metal that the cell draws, less a free window around each pin and, for a pin reached on its own layer, a channel from the pin to one side of the outline. A pin is reached through a via from the layer above when the cell draws nothing on that layer within the window around the pin, and the LEF then leaves that window free on the layer above. Otherwise it is reached on its own layer from the nearest side whose channel holds no other metal. The window and the channel reach a least width plus the spacing to metal 3 um wide (m1.3b, m2.3b, m3.3d) past the pin, which is 0.42 um on met1 and met2 and 0.70 um on met3, and a window stops short where other metal stands nearer. All metal that no pin covers stays under an OBS, so each layer's OBS is a few rectangles rather than one for each piece of metal.

| cell | OBS on | pins reached through a via from above | pins reached on their own layer |
|---|---|---|---|
| triode_unit, triode_unit_p and their sizes | li1, met1, met2 | d, g, s from met3 | b on met1 from the bottom |
| triode tiles | li1, met1, met2 | dk, gk, sk from met3 | b on met1 from the bottom |
| unit_array and its sizes | li1, met1, met2, met3 | s1 and s2 from met3 | b on met1, and d, gon and g0 to g3 on met2, from the left, and g4 on met2 from the bottom |
| matched_pair, matched_pair_n | li1, met1, met2, met3 | d1, d2, g1, g2 and s from met4 | b on met1 from the bottom |
| mirror_simple, mirror_simple_p | li1, met1, met2, met3 | none | b on met1 and in on met2 from the left, out on met2 from the top, and s on met2 from the bottom |
| mirror_class_ab | li1, met1, met2, met3 | none | vss and vdd on met1, and in, gn, gp, out, sel, cn and cp on met2, all from the left |
| guard_ring, guard_ring_n | li1, met1 | ring from met2 | none |
| res_string and its sizes | li1, met1, met2 | a, b and every tap from met3, and sub from met2 | none |

The GDS of each cell has one top cell, named after the cell like its LEF macro. Drawing.normalise moves the cell so that its bounding box starts at 0,0, which is the LEF's origin, and write_lef refuses a cell that starts anywhere else. `.venv/bin/python -m pytest tests/test_lef.py -s -k "window or rectangles or gds_top"` prints how each pin is reached, the OBS rectangles on each layer and each GDS's top cell and box. The same tests hold the OBS of every layer to at most 40 rectangles.

### Tiling

Both forms of the triode unit tile at their LEF pitch, also mirrored. Every shape keeps half of the widest spacing from the cell's edge, and the implants and the n-well are drawn out to the edge, so that neighbours' implants and wells merge. Two ringed units then keep difftap.3 between their rings. The triode tiles are the signed-off proof. Each is two by two units, plain and mirrored, of each device and each form, and a planted fault (unit_tiling_margin) shows that drc fails on triode_tile when the ring's margin falls back to the implant's least enclosure. A tile of bare units carries one ring around all of them, which saves about a fifth of the area of ringed units in a two by two tile (166.5 against 209.1 um2 for 0.5/14 nfet units). Place units of one device next to each other only, since nothing keeps an n-well apart from a neighbouring p+ ring.

## Layout checks

`make checks` runs three checks of the project's own on the built GDS. Each flattens the cell, so that a block built of subcells is judged as a whole and labels in subcells count. Shapes that only touch, or meet at a single corner, are not joined, and a cut joins two layers only through the area it shares with both.

| check | command | what fails it |
|---|---|---|
| guard rings and dummies | `.venv/bin/python -m hingecells.check [--dummies] GDS ...` | a MOS gate or resistor body that is not inside a closed ring of its kind (p+ in the substrate around nfets and resistors, n+ in an n-well around pfets), a ring of neither kind, a ring whose net reaches no pin of the cell, a gate, source or drain that reaches neither a pin nor the ring, and with `--dummies` an active gate with no dummy gate (a gate on the ring's net) between it and the ring on any of its four sides |
| guard ring connectivity | `.venv/bin/python -m hingecells.layout.rings GDS NET RINGS ...` | a tap piece that is not one closed ring, a number of rings other than RINGS, rings on more than one net, a ring that reaches no met1 through licon, li1 and mcon, a ring net without the label NET, or a ring net that also carries another net's label |
| resistor head contacts | `.venv/bin/python -m hingecells.layout.heads GDS ...` | a res_xhigh_po head without a licon wholly inside it and under li1, which Magic still reads as a contact, so lvs stays clean |

The first check runs on every built cell, and again with `--dummies` on the arrays that the Makefile lists in `ARRAYS`. It also runs the head check on every cell with resistors. Every file on the command line gets its own PASS or FAIL line, also when one check breaks. A missing, empty or garbled GDS fails. The ring check stands in for lvs on guard_ring and guard_ring_n, because signoff's lvs refuses a schematic that holds no device. The cases that each check must catch are built from the built GDS by `tests/cases/make_cases.py` and listed in `tests/cases/cases.toml`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. `signoff run signoff/NAME.toml` judges the built views against the locked specification in `signoff/NAME.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

| configuration | cells | release |
|---|---|---|
| `signoff/primitives.toml` | triode_unit, triode_unit_p, guard_ring, guard_ring_n, res_string, unit_array, matched_pair, matched_pair_n, mirror_simple, mirror_simple_p, mirror_class_ab, seven more sizes, eight triode tiles, and the smallest and largest size of every generator (20 cells named `_min` and `_max`) | 0.1 |
| `signoff/multiplier.toml` | the multiplier, not drawn yet, so that every row of its table is printed | 0.2 |

## Layout of the repository

| folder | contents |
|---|---|
| `hingecells/kits` | rule tables (`sky130.toml`) and their typed loader |
| `hingecells/layout` | drawing on klayout.db, the LEF writer, and the ring and head checks |
| `hingecells/check.py` | the guard ring and dummy check |
| `hingecells/cells` | the primitives |
| `benches` | ngspice decks, one for each bench of the specification |
| `signoff` | configurations, the locked limits copies and the pending list |
| `views` | committed netlists and LEF, held to the build by signoff's rebuilt check |
| `doc` | the primitives guide (`primitives.md`), the design review table, the characterisation and crossings pages, and the rules for the multiplier build |
| `studies` | short simulation studies, such as the second review of the plan |
| `tests` | pytest, with planted faults under `tests/faults` and damaged layout cases under `tests/cases` |

## Packages

Every Python package that the plan names is served on the Python package index and is used as named: klayout, numpy, scipy, sympy and pytest.
