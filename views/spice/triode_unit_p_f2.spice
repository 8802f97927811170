* triode_unit_p_f2: pfet_01v8 w=2 l=1 in 2 finger(s), body tied by its guard ring
.subckt triode_unit_p_f2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
XM2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
.ends triode_unit_p_f2
