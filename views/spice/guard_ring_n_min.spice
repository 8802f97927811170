* guard_ring_n_min: n+ ring in an n-well around a 0.63 by 0.63 um box
.subckt guard_ring_n_min ring
.ends guard_ring_n_min
