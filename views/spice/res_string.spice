* res_string: 8 segments of res_xhigh_po w=1.41 l=212 with a dummy at each end
.subckt res_string a b t1 t2 t3 t4 t5 t6 t7 sub
XR1 a t1 sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XR2 t1 t2 sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XR3 t2 t3 sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XR4 t3 t4 sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XR5 t4 t5 sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XR6 t5 t6 sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XR7 t6 t7 sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XR8 t7 b sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_1p41 l=212
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_1p41 l=212
.ends res_string
