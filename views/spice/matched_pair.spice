* matched_pair: two pfet_01v8 of 40 fingers of w=10 l=8, split into halves on a common-centroid quad with dummies on all four sides, in an n+ ring in an n-well that is b
* triode_unit_p_bare_w10_l8_f20: pfet_01v8 w=10 l=8 in 20 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w10_l8_f20 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM2 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM3 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM4 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM5 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM6 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM7 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM8 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM9 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM10 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM11 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM12 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM13 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM14 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM15 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM16 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM17 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM18 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM19 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
XM20 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
.ends triode_unit_p_bare_w10_l8_f20
* triode_unit_p_bare_w0p42_l8_f20: pfet_01v8 w=0.42 l=8 in 20 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p42_l8_f20 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM2 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM3 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM4 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM5 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM6 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM7 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM8 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM9 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM10 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM11 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM12 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM13 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM14 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM15 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM16 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM17 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM18 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM19 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
XM20 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
.ends triode_unit_p_bare_w0p42_l8_f20
* triode_unit_p_bare_w10_l8_f1: pfet_01v8 w=10 l=8 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w10_l8_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=10 l=8
.ends triode_unit_p_bare_w10_l8_f1
* triode_unit_p_bare_w0p42_l8_f1: pfet_01v8 w=0.42 l=8 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p42_l8_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8
.ends triode_unit_p_bare_w0p42_l8_f1
.subckt matched_pair d1 d2 g1 g2 s b
* M1 halves, upper left and lower right
XM1A d1 g1 s b triode_unit_p_bare_w10_l8_f20
XM1B d1 g1 s b triode_unit_p_bare_w10_l8_f20
* M2 halves, upper right and lower left
XM2A d2 g2 s b triode_unit_p_bare_w10_l8_f20
XM2B d2 g2 s b triode_unit_p_bare_w10_l8_f20
* Dummies by row and column from the lower left, every terminal on b
XD00 b b b b triode_unit_p_bare_w0p42_l8_f1
XD01 b b b b triode_unit_p_bare_w0p42_l8_f20
XD02 b b b b triode_unit_p_bare_w0p42_l8_f20
XD03 b b b b triode_unit_p_bare_w0p42_l8_f1
XD10 b b b b triode_unit_p_bare_w10_l8_f1
XD13 b b b b triode_unit_p_bare_w10_l8_f1
XD20 b b b b triode_unit_p_bare_w10_l8_f1
XD23 b b b b triode_unit_p_bare_w10_l8_f1
XD30 b b b b triode_unit_p_bare_w0p42_l8_f1
XD31 b b b b triode_unit_p_bare_w0p42_l8_f20
XD32 b b b b triode_unit_p_bare_w0p42_l8_f20
XD33 b b b b triode_unit_p_bare_w0p42_l8_f1
.ends matched_pair
