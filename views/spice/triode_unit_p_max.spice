* triode_unit_p_max: pfet_01v8 w=20 l=20 in 32 finger(s), body tied by its guard ring
.subckt triode_unit_p_max d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM2 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM3 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM4 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM5 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM6 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM7 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM8 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM9 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM10 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM11 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM12 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM13 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM14 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM15 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM16 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM17 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM18 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM19 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM20 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM21 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM22 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM23 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM24 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM25 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM26 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM27 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM28 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM29 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM30 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM31 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
XM32 d g s b sky130_fd_pr__pfet_01v8 w=20 l=20
.ends triode_unit_p_max
