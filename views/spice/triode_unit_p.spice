* triode_unit_p: pfet_01v8 w=0.5 l=14 in 1 finger(s), body tied by its guard ring
.subckt triode_unit_p d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.5 l=14
.ends triode_unit_p
