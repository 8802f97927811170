* matched_pair_min: two pfet_01v8 of 2 fingers of w=0.42 l=2, split into halves on a common-centroid quad with dummies on all four sides, in an n+ ring in an n-well that is b
* triode_unit_p_bare_w0p42_l2_f1: pfet_01v8 w=0.42 l=2 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p42_l2_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2
.ends triode_unit_p_bare_w0p42_l2_f1
.subckt matched_pair_min d1 d2 g1 g2 s b
* M1 halves, upper left and lower right
XM1A d1 g1 s b triode_unit_p_bare_w0p42_l2_f1
XM1B d1 g1 s b triode_unit_p_bare_w0p42_l2_f1
* M2 halves, upper right and lower left
XM2A d2 g2 s b triode_unit_p_bare_w0p42_l2_f1
XM2B d2 g2 s b triode_unit_p_bare_w0p42_l2_f1
* Dummies by row and column from the lower left, every terminal on b
XD00 b b b b triode_unit_p_bare_w0p42_l2_f1
XD01 b b b b triode_unit_p_bare_w0p42_l2_f1
XD02 b b b b triode_unit_p_bare_w0p42_l2_f1
XD03 b b b b triode_unit_p_bare_w0p42_l2_f1
XD10 b b b b triode_unit_p_bare_w0p42_l2_f1
XD13 b b b b triode_unit_p_bare_w0p42_l2_f1
XD20 b b b b triode_unit_p_bare_w0p42_l2_f1
XD23 b b b b triode_unit_p_bare_w0p42_l2_f1
XD30 b b b b triode_unit_p_bare_w0p42_l2_f1
XD31 b b b b triode_unit_p_bare_w0p42_l2_f1
XD32 b b b b triode_unit_p_bare_w0p42_l2_f1
XD33 b b b b triode_unit_p_bare_w0p42_l2_f1
.ends matched_pair_min
