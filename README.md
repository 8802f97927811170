# hingecells

hingecells is a Python library of typed layout primitives and the analog neuron blocks built from them, on SKY130 and, later, IHP SG13G2. You describe a cell once, as a dataclass whose fields are its sizes, and the library writes its SPICE netlist, its GDS and its LEF. Devices are drawn with klayout.db from the project's own rule tables. The reference block is the digitally weighted multiplier of a published 0.18 um neuron processor ("Design of an Analog-Digital Processor for Integrated Implementation of Neural Networks in Low-Power Systems", section 2.1).

## Set-up on a fresh machine

You need the machine's EDA tools on PATH (ngspice, Magic, Netgen, KLayout and `signoff`), Python 3.11 as `python3`, GNU make, and `PDK_ROOT` pointing at the kits. Then two commands do everything.

| command | what it does |
|---|---|
| `make` | creates `.venv`, installs the package with klayout, numpy, scipy, sympy and pytest, and builds every view into `build/gds`, `build/spice` and `build/lef` |
| `make test` | runs the tests with pytest |

`make views` copies the netlists and LEF just built into `views/`, where they are committed. `make signoff` runs `signoff run` on every configuration. `make checks` runs the project's two layout checks on the built GDS, for what signoff's lvs cannot see.

| check | command | what fails it |
|---|---|---|
| guard ring connectivity | `python -m hingecells.layout.rings GDS NET ...` | a tap that is not one closed ring, a ring on more than one net, a ring that reaches no met1, or a ring net without the label NET |
| resistor head contacts | `python -m hingecells.layout.heads GDS ...` | a res_xhigh_po head without a licon, which Magic still reads as a contact, so lvs stays clean |

The guard ring check stands in for lvs on guard_ring and guard_ring_n, because signoff's lvs refuses a schematic that holds no device.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. `signoff run signoff/NAME.toml` judges the built views against the locked specification in `signoff/NAME.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

| configuration | cells | release |
|---|---|---|
| `signoff/primitives.toml` | triode_unit, triode_unit_p, guard_ring, guard_ring_n, res_string, and the primitives not drawn yet | 0.1 |
| `signoff/multiplier.toml` | the multiplier, not drawn yet, so that every row of its table is printed | 0.2 |

## Cells

| cell | fields | ports | drawn as |
|---|---|---|---|
| `TriodeUnit(device="nfet")` (triode_unit) | w, l, fingers | d g s b | one nfet_01v8 in its own p+ guard ring, which is the body tie at vss |
| `TriodeUnit(device="pfet")` (triode_unit_p) | w, l, fingers | d g s b | one pfet_01v8 in an n-well with an n+ guard ring |
| `GuardRing(kind="p")` (guard_ring) | kind, width, height | ring | a closed p+ ring in the substrate around an empty box |
| `GuardRing(kind="n")` (guard_ring_n) | kind, width, height | ring | a closed n+ ring in an n-well |
| `ResString` (res_string) | w, l, segments | a b t1 ... sub | res_xhigh_po segments in series with a dummy at each end, in a p+ ring tied to sub |

Every cell also takes `variant`, a suffix that names a second size of the same generator, so that one library can hold several sizes. `signoff/primitives.toml` holds seven such sizes (for example `triode_unit_f3` and `res_string_min`) to drc, lvs, pex and lef.

Each constructor rejects a size off the 5 nm grid, under the kit's minimum, or of the wrong type with a `CellError`. For example:

```python
from hingecells.cells import TriodeUnit

unit = TriodeUnit(device="nfet", w=0.5, l=14.0, fingers=1)
unit.write("build")          # build/spice, build/gds and build/lef
print(unit.spice())
```

## Layout of the repository

| folder | contents |
|---|---|
| `hingecells/kits` | rule tables (`sky130.toml`) and their typed loader |
| `hingecells/layout` | drawing on klayout.db, the LEF writer and the two layout checks |
| `hingecells/cells` | the primitives |
| `benches` | ngspice decks, one for each bench of the specification |
| `signoff` | configurations, the locked limits copies and the pending list |
| `views` | committed netlists and LEF, held to the build by signoff's rebuilt check |
| `doc` | the design review table, the characterisation page and the rules for the multiplier build |
| `studies` | short simulation studies, such as the second review of the plan |
| `tests` | pytest, with planted faults under `tests/faults` |

## Packages

Every Python package that the plan names is served on PyPI and is used as named: klayout, numpy, scipy, sympy and pytest.
