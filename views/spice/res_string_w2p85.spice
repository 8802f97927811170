* res_string_w2p85: 3 segments of res_xhigh_po w=2.85 l=5 with a dummy at each end
.subckt res_string_w2p85 a b t1 t2 sub
XR1 a t1 sub sky130_fd_pr__res_xhigh_po_2p85 l=5
XR2 t1 t2 sub sky130_fd_pr__res_xhigh_po_2p85 l=5
XR3 t2 b sub sky130_fd_pr__res_xhigh_po_2p85 l=5
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_2p85 l=5
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_2p85 l=5
.ends res_string_w2p85
