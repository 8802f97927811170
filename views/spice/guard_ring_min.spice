* guard_ring_min: p+ ring in the substrate around a 0.63 by 0.63 um box
.subckt guard_ring_min ring
.ends guard_ring_min
