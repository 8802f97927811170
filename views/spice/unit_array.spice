* unit_array: 99 triode_unit_bare_w0p5_l14_f1 units, groups m1 31 (gon, s1), b0 1 (g0, s2), b1 2 (g1, s2), b2 4 (g2, s2), b3 8 (g3, s2), b4 16 (g4, s2), common node d, dummies tied to b
* triode_unit_bare_w0p5_l14_f1: nfet_01v8 w=0.5 l=14 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_bare_w0p5_l14_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.5 l=14
.ends triode_unit_bare_w0p5_l14_f1
.subckt unit_array d s1 s2 gon g0 g1 g2 g3 g4 b
Xdummy_c0_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c1_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c2_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c3_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c4_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c5_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c6_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c7_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r0 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r1 b b b b triode_unit_bare_w0p5_l14_f1
Xb4_c1_r1 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c2_r1 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c3_r1 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c4_r1 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb3_c5_r1 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xb4_c6_r1 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c7_r1 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r1 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r2 b b b b triode_unit_bare_w0p5_l14_f1
Xb3_c1_r2 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c2_r2 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c3_r2 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb4_c4_r2 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xb4_c5_r2 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xb3_c6_r2 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c7_r2 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r2 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r3 b b b b triode_unit_bare_w0p5_l14_f1
Xb4_c1_r3 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xb1_c2_r3 d g1 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c3_r3 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c4_r3 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb2_c5_r3 d g2 s2 b triode_unit_bare_w0p5_l14_f1
Xb4_c6_r3 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c7_r3 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r3 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r4 b b b b triode_unit_bare_w0p5_l14_f1
Xb2_c1_r4 d g2 s2 b triode_unit_bare_w0p5_l14_f1
Xb4_c2_r4 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c3_r4 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c4_r4 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb4_c5_r4 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c6_r4 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c7_r4 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r4 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r5 b b b b triode_unit_bare_w0p5_l14_f1
Xm1_c1_r5 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c2_r5 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb3_c3_r5 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xb0_c4_r5 d g0 s2 b triode_unit_bare_w0p5_l14_f1
Xb3_c5_r5 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c6_r5 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c7_r5 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r5 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r6 b b b b triode_unit_bare_w0p5_l14_f1
Xm1_c1_r6 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c2_r6 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb4_c3_r6 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xdummy_c4_r6 b b b b triode_unit_bare_w0p5_l14_f1
Xm1_c5_r6 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb4_c6_r6 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xb2_c7_r6 d g2 s2 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r6 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r7 b b b b triode_unit_bare_w0p5_l14_f1
Xm1_c1_r7 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb4_c2_r7 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xb2_c3_r7 d g2 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c4_r7 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c5_r7 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb1_c6_r7 d g1 s2 b triode_unit_bare_w0p5_l14_f1
Xb4_c7_r7 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r7 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r8 b b b b triode_unit_bare_w0p5_l14_f1
Xm1_c1_r8 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb3_c2_r8 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xb4_c3_r8 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xb4_c4_r8 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c5_r8 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c6_r8 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb3_c7_r8 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r8 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r9 b b b b triode_unit_bare_w0p5_l14_f1
Xm1_c1_r9 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb4_c2_r9 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xb3_c3_r9 d g3 s2 b triode_unit_bare_w0p5_l14_f1
Xm1_c4_r9 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c5_r9 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xm1_c6_r9 d gon s1 b triode_unit_bare_w0p5_l14_f1
Xb4_c7_r9 d g4 s2 b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r9 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c0_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c1_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c2_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c3_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c4_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c5_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c6_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c7_r10 b b b b triode_unit_bare_w0p5_l14_f1
Xdummy_c8_r10 b b b b triode_unit_bare_w0p5_l14_f1
.ends unit_array
