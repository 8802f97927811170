* unit_array_min: 9 triode_unit_bare_w0p42_l2p73_f1 units, groups m1 1 (gon, s1), common node d, dummies tied to b
* triode_unit_bare_w0p42_l2p73_f1: nfet_01v8 w=0.42 l=2.73 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_bare_w0p42_l2p73_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2.73
.ends triode_unit_bare_w0p42_l2p73_f1
.subckt unit_array_min d s1 gon b
Xdummy_c0_r0 b b b b triode_unit_bare_w0p42_l2p73_f1
Xdummy_c1_r0 b b b b triode_unit_bare_w0p42_l2p73_f1
Xdummy_c2_r0 b b b b triode_unit_bare_w0p42_l2p73_f1
Xdummy_c0_r1 b b b b triode_unit_bare_w0p42_l2p73_f1
Xm1_c1_r1 d gon s1 b triode_unit_bare_w0p42_l2p73_f1
Xdummy_c2_r1 b b b b triode_unit_bare_w0p42_l2p73_f1
Xdummy_c0_r2 b b b b triode_unit_bare_w0p42_l2p73_f1
Xdummy_c1_r2 b b b b triode_unit_bare_w0p42_l2p73_f1
Xdummy_c2_r2 b b b b triode_unit_bare_w0p42_l2p73_f1
.ends unit_array_min
