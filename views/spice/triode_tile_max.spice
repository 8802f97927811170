* triode_tile_max: 1 by 8 triode_unit_w20_l20_f32 at the unit's LEF pitch
* triode_unit_w20_l20_f32: nfet_01v8 w=20 l=20 in 32 finger(s), body tied by its guard ring
.subckt triode_unit_w20_l20_f32 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM2 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM3 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM4 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM5 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM6 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM7 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM8 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM9 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM10 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM11 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM12 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM13 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM14 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM15 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM16 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM17 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM18 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM19 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM20 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM21 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM22 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM23 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM24 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM25 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM26 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM27 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM28 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM29 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM30 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM31 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
XM32 d g s b sky130_fd_pr__nfet_01v8 w=20 l=20
.ends triode_unit_w20_l20_f32
.subckt triode_tile_max d0 g0 s0 d1 g1 s1 d2 g2 s2 d3 g3 s3 d4 g4 s4 d5 g5 s5 d6 g6 s6 d7 g7 s7 b
X0 d0 g0 s0 b triode_unit_w20_l20_f32
X1 d1 g1 s1 b triode_unit_w20_l20_f32
X2 d2 g2 s2 b triode_unit_w20_l20_f32
X3 d3 g3 s3 b triode_unit_w20_l20_f32
X4 d4 g4 s4 b triode_unit_w20_l20_f32
X5 d5 g5 s5 b triode_unit_w20_l20_f32
X6 d6 g6 s6 b triode_unit_w20_l20_f32
X7 d7 g7 s7 b triode_unit_w20_l20_f32
.ends triode_tile_max
