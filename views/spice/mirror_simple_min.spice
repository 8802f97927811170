* mirror_simple_min: 1:1 nfet_01v8 mirror of units w=0.42 l=0.5, reference of 2 units and copy of 2, order r c c r, dummies on every side tied to b
* triode_unit_bare_w0p42_l0p5_f1: nfet_01v8 w=0.42 l=0.5 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_bare_w0p42_l0p5_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends triode_unit_bare_w0p42_l0p5_f1
.subckt mirror_simple_min in out s b
XMREF1 in in s b triode_unit_bare_w0p42_l0p5_f1
XMCOPY1 out in s b triode_unit_bare_w0p42_l0p5_f1
XMCOPY2 out in s b triode_unit_bare_w0p42_l0p5_f1
XMREF2 in in s b triode_unit_bare_w0p42_l0p5_f1
XD0_below_0 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_above_0 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_below_1 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_above_1 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_below_2 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_above_2 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_below_3 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_above_3 b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_left b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_left_below b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_left_above b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_right b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_right_below b b b b triode_unit_bare_w0p42_l0p5_f1
XD0_right_above b b b b triode_unit_bare_w0p42_l0p5_f1
.ends mirror_simple_min
