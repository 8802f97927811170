* guard_ring_max: p+ ring in the substrate around a 300.0 by 300.0 um box
.subckt guard_ring_max ring
.ends guard_ring_max
