* triode_unit_f4: nfet_01v8 w=0.5 l=14 in 4 finger(s), body tied by its guard ring
.subckt triode_unit_f4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.5 l=14
XM2 d g s b sky130_fd_pr__nfet_01v8 w=0.5 l=14
XM3 d g s b sky130_fd_pr__nfet_01v8 w=0.5 l=14
XM4 d g s b sky130_fd_pr__nfet_01v8 w=0.5 l=14
.ends triode_unit_f4
