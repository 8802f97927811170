* triode_unit_f3: nfet_01v8 w=1 l=0.5 in 3 finger(s), body tied by its guard ring
.subckt triode_unit_f3 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM3 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends triode_unit_f3
