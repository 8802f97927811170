* res_string_min: 2 segments of res_xhigh_po w=0.35 l=0.51 with a dummy at each end
.subckt res_string_min a b t1 sub
XR1 a t1 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XR2 t1 b sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51
.ends res_string_min
