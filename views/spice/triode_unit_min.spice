* triode_unit_min: nfet_01v8 w=0.42 l=0.15 in 1 finger(s), body tied by its guard ring
.subckt triode_unit_min d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends triode_unit_min
