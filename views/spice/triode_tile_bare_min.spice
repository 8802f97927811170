* triode_tile_bare_min: 1 by 1 triode_unit_bare_w0p42_l0p15_f1 at the unit's LEF pitch
* triode_unit_bare_w0p42_l0p15_f1: nfet_01v8 w=0.42 l=0.15 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_bare_w0p42_l0p15_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends triode_unit_bare_w0p42_l0p15_f1
.subckt triode_tile_bare_min d0 g0 s0 b
X0 d0 g0 s0 b triode_unit_bare_w0p42_l0p15_f1
.ends triode_tile_bare_min
