* matched_pair_max: two pfet_01v8 of 64 fingers of w=11 l=20, split into halves on a common-centroid quad with dummies on all four sides, in an n+ ring in an n-well that is b
* triode_unit_p_bare_w11_l20_f32: pfet_01v8 w=11 l=20 in 32 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w11_l20_f32 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM2 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM3 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM4 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM5 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM6 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM7 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM8 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM9 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM10 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM11 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM12 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM13 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM14 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM15 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM16 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM17 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM18 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM19 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM20 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM21 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM22 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM23 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM24 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM25 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM26 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM27 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM28 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM29 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM30 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM31 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
XM32 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
.ends triode_unit_p_bare_w11_l20_f32
* triode_unit_p_bare_w0p42_l20_f32: pfet_01v8 w=0.42 l=20 in 32 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p42_l20_f32 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM2 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM3 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM4 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM5 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM6 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM7 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM8 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM9 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM10 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM11 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM12 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM13 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM14 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM15 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM16 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM17 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM18 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM19 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM20 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM21 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM22 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM23 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM24 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM25 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM26 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM27 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM28 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM29 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM30 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM31 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM32 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
.ends triode_unit_p_bare_w0p42_l20_f32
* triode_unit_p_bare_w11_l20_f1: pfet_01v8 w=11 l=20 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w11_l20_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=11 l=20
.ends triode_unit_p_bare_w11_l20_f1
* triode_unit_p_bare_w0p42_l20_f1: pfet_01v8 w=0.42 l=20 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p42_l20_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
.ends triode_unit_p_bare_w0p42_l20_f1
.subckt matched_pair_max d1 d2 g1 g2 s b
* M1 halves, upper left and lower right
XM1A d1 g1 s b triode_unit_p_bare_w11_l20_f32
XM1B d1 g1 s b triode_unit_p_bare_w11_l20_f32
* M2 halves, upper right and lower left
XM2A d2 g2 s b triode_unit_p_bare_w11_l20_f32
XM2B d2 g2 s b triode_unit_p_bare_w11_l20_f32
* Dummies by row and column from the lower left, every terminal on b
XD00 b b b b triode_unit_p_bare_w0p42_l20_f1
XD01 b b b b triode_unit_p_bare_w0p42_l20_f32
XD02 b b b b triode_unit_p_bare_w0p42_l20_f32
XD03 b b b b triode_unit_p_bare_w0p42_l20_f1
XD10 b b b b triode_unit_p_bare_w11_l20_f1
XD13 b b b b triode_unit_p_bare_w11_l20_f1
XD20 b b b b triode_unit_p_bare_w11_l20_f1
XD23 b b b b triode_unit_p_bare_w11_l20_f1
XD30 b b b b triode_unit_p_bare_w0p42_l20_f1
XD31 b b b b triode_unit_p_bare_w0p42_l20_f32
XD32 b b b b triode_unit_p_bare_w0p42_l20_f32
XD33 b b b b triode_unit_p_bare_w0p42_l20_f1
.ends matched_pair_max
