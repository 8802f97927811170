* triode_tile_p_mirrored: 2 by 2 triode_unit_p_w0p5_l14_f1 at the unit's LEF pitch, every second column and row mirrored
* triode_unit_p_w0p5_l14_f1: pfet_01v8 w=0.5 l=14 in 1 finger(s), body tied by its guard ring
.subckt triode_unit_p_w0p5_l14_f1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.5 l=14
.ends triode_unit_p_w0p5_l14_f1
.subckt triode_tile_p_mirrored d0 g0 s0 d1 g1 s1 d2 g2 s2 d3 g3 s3 b
X0 d0 g0 s0 b triode_unit_p_w0p5_l14_f1
X1 d1 g1 s1 b triode_unit_p_w0p5_l14_f1
X2 d2 g2 s2 b triode_unit_p_w0p5_l14_f1
X3 d3 g3 s3 b triode_unit_p_w0p5_l14_f1
.ends triode_tile_p_mirrored
