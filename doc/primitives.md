# Release 0.1 primitives

This page is your guide to the seven primitives of Release 0.1 on SKY130, the cells that the multiplier is built from. Each is a frozen dataclass whose fields are its sizes, and each writes its netlist, GDS and LEF. The README gives the range of every field and the layer of every pin. Every row of the primitives specification is met. The release is still not cut, because signoff/pending holds two primitives rows, both 'tool:' rows where signoff's lvs cannot judge a guard ring. They are listed at the end.

## Cells

| cell | fields | ports | signed-off size |
|---|---|---|---|
| triode_unit, triode_unit_p | device, w, l, fingers, ring | d g s b | nfet_01v8 or pfet_01v8 0.5/14, one finger, in its own ring |
| unit_array | unit, groups, columns, rows, dummy_rings | d s1 s2 gon g0 g1 g2 g3 g4 b | the divider: 31 units in M1 and binary groups of 1 to 16 in M2, 7 by 9 core, one ring of dummies |
| matched_pair, matched_pair_n | device, w, l, fingers | d1 d2 g1 g2 s b | 400/8 a device, 40 fingers of 10/8 in a common-centroid quad |
| mirror_simple, mirror_simple_p | device, w, l, ratio | in out s b | 1:1, two units a device, 2.5/16 nfet and 6/16 pfet |
| mirror_class_ab | device sizes and units, cascode lengths and units, switch_w, inverter_w | in gn gp out sel cn cp vdd vss | input pair nfet 160/2 and pfet 120/2 under cascodes of 320/1 and 120/1 |
| res_string | w, l, segments | a b t1 ... sub | eight segments of res_xhigh_po 1.41/212 |
| guard_ring, guard_ring_n | kind, width, height | ring | a 4 by 4 um inner box |

Every generator also builds its smallest and its largest accepted size, the cells named `_min` and `_max`, and signoff holds them to drc, lvs, pex and lef, so every size that a constructor takes is one that signs off. The README gives the ranges.

Every cell with devices sits in a closed guard ring of its kind tied to a pin, and every array carries dummies on all four sides of its active devices. `make layout-check` holds each cell to that.

## Signed-off figures

Each figure is the worst over the three corners of the locked specification, from `signoff run signoff/primitives.toml` on the extracted netlists, unless the row says otherwise.

The mirror_ab bench drives the input pair's gates gn and gp through ideal sources, a flat gain of 10^4 with no pole of their own, no swing limit and no mismatch. So mirror_ab_thd is the mirror's own distortion at nominal devices and not the block's. In the block, OTA A has less gain at the harmonics' frequencies and the copies mismatch, and doc/multiplier.md budgets both in its rows thd and thd_mismatch.

| row | cell | figure | limit |
|---|---|---|---|
| array_weight_error | unit_array | 0.0057 LSB at ff_cold, code 17, the worst of all 31 codes | 0.1 LSB |
| pair_offset | matched_pair | 0.340 mV, 3 sigma over 40 samples at tt | 5 mV |
| pair_n_offset (project row) | matched_pair_n | 0.252 mV, 3 sigma over 40 samples at tt | 5 mV |
| mirror_ratio | mirror_simple | 0.879 % at ff_cold | 1 % |
| mirror_p_ratio (project row) | mirror_simple_p | 0.914 % at ss_hot | 1 % |
| mirror_ab_ratio | mirror_class_ab | 0.510 % at ss_hot | 1 % |
| mirror_ab_thd | mirror_class_ab | -64.4 dB at ff_cold, inverting branch | -60 dB |
| string_inl | res_string | 0.0132 % at ff_cold | 0.2 % |

The mirror_p_ratio row sweeps the input from 1 uA to 15 uA. At the top of this range the input of mirror_simple_p falls below vss at tt, ss_hot and both crossings, where only the bench's ideal source can hold it. No source on the supply can feed it 15 uA there, so its figures near 15 uA hold for an ideal source only.

doc/characterisation.md gives every figure at every corner, the sizes and wiring of each cell, and the hand estimates they were checked against. doc/crossings.md gives the bias mirrors at ss, -40 C, 1.62 V and at ff, 85 C, 1.62 V, where mirror_simple meets its row and mirror_simple_p meets it only with its input below vss at 15 uA.

## Using a cell in a block

Place a cell at its LEF size. Triode units of one device tile at that pitch, also mirrored, because every shape keeps half a spacing from the edge. Reach the pins inside a ring on met2 (or met3 for the matched pairs), and the rings on met1. When you build another size, give it a `variant`, so that its views do not replace the signed-off ones.

## What still stands open

| row | why |
|---|---|
| primitives:lvs:guard_ring, guard_ring_n and their four corner sizes | signoff's lvs refuses a schematic without a device, and a guard ring is one net. The ring check of `make checks` stands in |

The stretch rows are printed and gate nothing. mirror_ab_small misses at every corner (7.8 % to 38 % at 10 nA against 1 %), mirror_ab_thd_low misses at every corner (-64.4 dB to -71.1 dB against -80 dB), and triode_ron is printed at the divider's bias (158.2 kOhm at tt). The locked row's about text still says vgs = vdd/2, the point of an earlier bench, and this project cannot edit it.
