* mirror_simple_p_max: 1:8 pfet_01v8 mirror of units w=10 l=20, reference of 2 units and copy of 16, order c c c c r c c c c c c c c r c c c c, dummies on every side tied to b
* triode_unit_p_bare_w10_l20_f1: pfet_01v8 w=10 l=20 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w10_l20_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=10 l=20
.ends triode_unit_p_bare_w10_l20_f1
* triode_unit_p_bare_w0p42_l20_f1: pfet_01v8 w=0.42 l=20 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p42_l20_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20
.ends triode_unit_p_bare_w0p42_l20_f1
.subckt mirror_simple_p_max in out s b
XMCOPY1 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY2 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY3 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY4 out in s b triode_unit_p_bare_w10_l20_f1
XMREF1 in in s b triode_unit_p_bare_w10_l20_f1
XMCOPY5 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY6 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY7 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY8 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY9 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY10 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY11 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY12 out in s b triode_unit_p_bare_w10_l20_f1
XMREF2 in in s b triode_unit_p_bare_w10_l20_f1
XMCOPY13 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY14 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY15 out in s b triode_unit_p_bare_w10_l20_f1
XMCOPY16 out in s b triode_unit_p_bare_w10_l20_f1
XD0_below_0 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_0 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_1 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_1 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_2 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_2 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_3 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_3 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_4 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_4 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_5 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_5 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_6 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_6 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_7 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_7 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_8 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_8 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_9 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_9 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_10 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_10 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_11 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_11 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_12 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_12 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_13 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_13 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_14 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_14 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_15 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_15 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_16 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_16 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_below_17 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_above_17 b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_left b b b b triode_unit_p_bare_w10_l20_f1
XD0_left_below b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_left_above b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_right b b b b triode_unit_p_bare_w10_l20_f1
XD0_right_below b b b b triode_unit_p_bare_w0p42_l20_f1
XD0_right_above b b b b triode_unit_p_bare_w0p42_l20_f1
.ends mirror_simple_p_max
