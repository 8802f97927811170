* mirror_class_ab: cascoded class-AB sign mirror, sel = 0 sources i at out, sel = 1 sinks it
.subckt mirror_class_ab in gn gp out sel cn cp vdd vss
* input pair
XMN1_1 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_2 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_3 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_4 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_5 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_6 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_7 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_8 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_9 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_10 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_11 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_12 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_13 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_14 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_15 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN1_16 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMNC1_1 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_2 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_3 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_4 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_5 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_6 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_7 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_8 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_9 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_10 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_11 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_12 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_13 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_14 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_15 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_16 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_17 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_18 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_19 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_20 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_21 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_22 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_23 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_24 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_25 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_26 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_27 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_28 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_29 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_30 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_31 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC1_32 in cn n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMP1_1 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_2 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_3 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_4 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_5 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_6 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_7 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_8 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_9 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_10 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_11 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP1_12 p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMPC1_1 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_2 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_3 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_4 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_5 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_6 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_7 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_8 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_9 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_10 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_11 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC1_12 in cp p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
* inverting branch
XMN2_1 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_2 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_3 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_4 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_5 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_6 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_7 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_8 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_9 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_10 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_11 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_12 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_13 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_14 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_15 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN2_16 n2 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMNC2_1 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_2 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_3 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_4 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_5 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_6 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_7 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_8 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_9 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_10 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_11 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_12 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_13 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_14 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_15 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_16 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_17 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_18 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_19 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_20 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_21 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_22 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_23 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_24 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_25 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_26 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_27 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_28 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_29 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_30 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_31 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC2_32 oinv cn n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMP2_1 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_2 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_3 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_4 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_5 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_6 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_7 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_8 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_9 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_10 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_11 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP2_12 p2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMPC2_1 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_2 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_3 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_4 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_5 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_6 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_7 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_8 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_9 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_10 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_11 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC2_12 oinv cp p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
* straight branch, copies
XMN3_1 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_2 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_3 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_4 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_5 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_6 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_7 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_8 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_9 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_10 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_11 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_12 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_13 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_14 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_15 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN3_16 n3 gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMNC3_1 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_2 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_3 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_4 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_5 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_6 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_7 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_8 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_9 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_10 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_11 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_12 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_13 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_14 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_15 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_16 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_17 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_18 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_19 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_20 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_21 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_22 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_23 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_24 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_25 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_26 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_27 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_28 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_29 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_30 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_31 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC3_32 pgate cn n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMP3_1 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_2 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_3 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_4 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_5 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_6 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_7 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_8 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_9 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_10 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_11 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP3_12 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMPC3_1 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_2 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_3 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_4 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_5 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_6 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_7 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_8 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_9 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_10 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_11 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC3_12 ngate cp p3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
* straight branch, pfet mirror
XMP4_1 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_2 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_3 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_4 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_5 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_6 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_7 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_8 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_9 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_10 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_11 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP4_12 p4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMPC4_1 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_2 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_3 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_4 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_5 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_6 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_7 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_8 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_9 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_10 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_11 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC4_12 pgate cp p4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMP5_1 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_2 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_3 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_4 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_5 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_6 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_7 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_8 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_9 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_10 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_11 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMP5_12 p5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XMPC5_1 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_2 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_3 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_4 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_5 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_6 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_7 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_8 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_9 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_10 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_11 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XMPC5_12 ostr cp p5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
* straight branch, nfet mirror
XMN4_1 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_2 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_3 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_4 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_5 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_6 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_7 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_8 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_9 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_10 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_11 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_12 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_13 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_14 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_15 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN4_16 n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMNC4_1 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_2 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_3 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_4 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_5 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_6 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_7 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_8 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_9 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_10 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_11 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_12 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_13 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_14 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_15 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_16 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_17 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_18 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_19 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_20 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_21 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_22 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_23 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_24 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_25 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_26 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_27 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_28 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_29 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_30 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_31 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC4_32 ngate cn n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMN5_1 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_2 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_3 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_4 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_5 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_6 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_7 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_8 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_9 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_10 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_11 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_12 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_13 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_14 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_15 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMN5_16 n5 ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMNC5_1 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_2 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_3 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_4 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_5 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_6 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_7 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_8 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_9 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_10 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_11 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_12 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_13 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_14 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_15 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_16 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_17 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_18 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_19 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_20 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_21 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_22 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_23 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_24 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_25 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_26 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_27 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_28 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_29 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_30 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_31 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMNC5_32 ostr cn n5 vss sky130_fd_pr__nfet_01v8 w=10 l=1
* select
XMNI_1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPI_1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMNS_1 ostr selb out vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
XMPS_1 ostr sel out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMNV_1 oinv sel out vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
XMPV_1 oinv selb out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends mirror_class_ab
