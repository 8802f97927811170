* guard_ring_n: n+ ring in an n-well around a 4.0 by 4.0 um box
.subckt guard_ring_n ring
.ends guard_ring_n
