* guard_ring_n_max: n+ ring in an n-well around a 300.0 by 300.0 um box
.subckt guard_ring_n_max ring
.ends guard_ring_n_max
