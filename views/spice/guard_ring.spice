* guard_ring: p+ ring in the substrate around a 4.0 by 4.0 um box
.subckt guard_ring ring
.ends guard_ring
