* mirror_class_ab_min: class-AB mirror, nfet devices 2 units of w=0.42 l=0.5 under cascodes of l=0.5, pfet devices 2 units of w=0.42 l=0.5 under cascodes of l=0.5, sel = 0 passes the straight branch
* triode_unit_bare_w0p42_l0p5_f1: nfet_01v8 w=0.42 l=0.5 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_bare_w0p42_l0p5_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends triode_unit_bare_w0p42_l0p5_f1
* triode_unit_p_bare_w0p42_l0p5_f1: pfet_01v8 w=0.42 l=0.5 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p42_l0p5_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends triode_unit_p_bare_w0p42_l0p5_f1
* triode_unit_p_bare_w0p84_l0p5_f1: pfet_01v8 w=0.84 l=0.5 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_p_bare_w0p84_l0p5_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
.ends triode_unit_p_bare_w0p84_l0p5_f1
.subckt mirror_class_ab_min in gn gp out sel cn cp vdd vss
XMN1_1 n1 gn vss vss triode_unit_bare_w0p42_l0p5_f1
XMN2_1 n2 gn vss vss triode_unit_bare_w0p42_l0p5_f1
XMN3_1 n3 gn vss vss triode_unit_bare_w0p42_l0p5_f1
XMN4_1 n4 c vss vss triode_unit_bare_w0p42_l0p5_f1
XMN5_1 n5 c vss vss triode_unit_bare_w0p42_l0p5_f1
XMN5_2 n5 c vss vss triode_unit_bare_w0p42_l0p5_f1
XMN4_2 n4 c vss vss triode_unit_bare_w0p42_l0p5_f1
XMN3_2 n3 gn vss vss triode_unit_bare_w0p42_l0p5_f1
XMN2_2 n2 gn vss vss triode_unit_bare_w0p42_l0p5_f1
XMN1_2 n1 gn vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_0 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_0 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_1 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_1 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_2 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_2 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_3 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_3 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_4 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_4 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_5 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_5 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_6 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_6 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_7 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_7 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_8 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_8 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_below_9 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_above_9 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_left vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_left_below vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_left_above vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_right vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_right_below vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD0_right_above vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XMNC1_1 in cn n1 vss triode_unit_bare_w0p42_l0p5_f1
XMNC2_1 oinv cn n2 vss triode_unit_bare_w0p42_l0p5_f1
XMNC3_1 a cn n3 vss triode_unit_bare_w0p42_l0p5_f1
XMNC4_1 c cn n4 vss triode_unit_bare_w0p42_l0p5_f1
XMNC5_1 ostr cn n5 vss triode_unit_bare_w0p42_l0p5_f1
XMNC5_2 ostr cn n5 vss triode_unit_bare_w0p42_l0p5_f1
XMNC4_2 c cn n4 vss triode_unit_bare_w0p42_l0p5_f1
XMNC3_2 a cn n3 vss triode_unit_bare_w0p42_l0p5_f1
XMNC2_2 oinv cn n2 vss triode_unit_bare_w0p42_l0p5_f1
XMNC1_2 in cn n1 vss triode_unit_bare_w0p42_l0p5_f1
XD1_gap vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XMNS out selb ostr vss triode_unit_bare_w0p42_l0p5_f1
XMNV out sel oinv vss triode_unit_bare_w0p42_l0p5_f1
XMNI selb sel vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_0 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_0 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_1 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_1 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_2 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_2 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_3 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_3 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_4 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_4 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_5 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_5 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_6 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_6 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_7 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_7 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_8 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_8 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_9 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_9 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_10 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_10 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_11 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_11 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_12 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_12 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_below_13 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_above_13 vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_left vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_left_below vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_left_above vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_right vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_right_below vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XD1_right_above vss vss vss vss triode_unit_bare_w0p42_l0p5_f1
XMP1_1 p1 gp vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC1_1 in cp p1 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP2_1 p2 gp vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC2_1 oinv cp p2 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP3_1 p3 gp vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC3_1 c cp p3 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP4_1 p4 a vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC4_1 a cp p4 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP5_1 p5 a vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC5_1 ostr cp p5 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC5_2 ostr cp p5 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP5_2 p5 a vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC4_2 a cp p4 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP4_2 p4 a vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC3_2 c cp p3 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP3_2 p3 gp vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC2_2 oinv cp p2 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP2_2 p2 gp vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPC1_2 in cp p1 vdd triode_unit_p_bare_w0p42_l0p5_f1
XMP1_2 p1 gp vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_gap vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPS out sel ostr vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPV out selb oinv vdd triode_unit_p_bare_w0p42_l0p5_f1
XMPI selb sel vdd vdd triode_unit_p_bare_w0p84_l0p5_f1
XD2_below_0 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_0 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_1 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_1 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_2 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_2 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_3 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_3 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_4 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_4 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_5 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_5 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_6 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_6 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_7 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_7 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_8 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_8 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_9 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_9 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_10 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_10 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_11 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_11 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_12 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_12 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_13 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_13 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_14 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_14 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_15 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_15 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_16 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_16 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_17 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_17 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_18 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_18 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_19 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_19 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_20 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_20 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_21 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_21 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_22 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_22 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_below_23 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_above_23 vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_left vdd vdd vdd vdd triode_unit_p_bare_w0p84_l0p5_f1
XD2_left_below vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_left_above vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_right vdd vdd vdd vdd triode_unit_p_bare_w0p84_l0p5_f1
XD2_right_below vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
XD2_right_above vdd vdd vdd vdd triode_unit_p_bare_w0p42_l0p5_f1
.ends mirror_class_ab_min
