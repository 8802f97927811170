* triode_tile_bare: 2 by 2 triode_unit_bare_w0p5_l14_f1 at the unit's LEF pitch
* triode_unit_bare_w0p5_l14_f1: nfet_01v8 w=0.5 l=14 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_bare_w0p5_l14_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.5 l=14
.ends triode_unit_bare_w0p5_l14_f1
.subckt triode_tile_bare d0 g0 s0 d1 g1 s1 d2 g2 s2 d3 g3 s3 b
X0 d0 g0 s0 b triode_unit_bare_w0p5_l14_f1
X1 d1 g1 s1 b triode_unit_bare_w0p5_l14_f1
X2 d2 g2 s2 b triode_unit_bare_w0p5_l14_f1
X3 d3 g3 s3 b triode_unit_bare_w0p5_l14_f1
.ends triode_tile_bare
