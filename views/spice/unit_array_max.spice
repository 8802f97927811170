* unit_array_max: 481 triode_unit_bare_w0p5_l20_f1 units, groups m1 31 (gon, s1), b0 1 (g0, s2), b1 2 (g1, s2), b2 4 (g2, s2), b3 8 (g3, s2), b4 16 (g4, s2), common node d, dummies tied to b
* triode_unit_bare_w0p5_l20_f1: nfet_01v8 w=0.5 l=20 in 1 finger(s), no ring, body tied by the ring around its array
.subckt triode_unit_bare_w0p5_l20_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.5 l=20
.ends triode_unit_bare_w0p5_l20_f1
.subckt unit_array_max d s1 s2 gon g0 g1 g2 g3 g4 b
Xdummy_c0_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c14_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c15_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c16_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c17_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c18_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c19_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c20_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c21_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c22_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r0 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c14_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c15_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c16_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c17_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c18_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c19_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c20_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c21_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c22_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r1 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c14_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c15_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c16_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c17_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c18_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c19_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c20_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c21_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c22_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r2 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xb4_c14_r3 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c15_r3 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c16_r3 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb2_c17_r3 d g2 s2 b triode_unit_bare_w0p5_l20_f1
Xb4_c18_r3 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c19_r3 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb1_c20_r3 d g1 s2 b triode_unit_bare_w0p5_l20_f1
Xb2_c21_r3 d g2 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c22_r3 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r3 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xb3_c14_r4 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c15_r4 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c16_r4 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c17_r4 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c18_r4 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c19_r4 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c20_r4 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xb4_c21_r4 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c22_r4 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r4 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xb4_c14_r5 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c15_r5 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c16_r5 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb3_c17_r5 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c18_r5 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c19_r5 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb3_c20_r5 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xb3_c21_r5 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c22_r5 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r5 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xm1_c14_r6 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c15_r6 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xb4_c16_r6 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c17_r6 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb0_c18_r6 d g0 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c19_r6 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c20_r6 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xb4_c21_r6 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c22_r6 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r6 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xm1_c14_r7 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb3_c15_r7 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xb3_c16_r7 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c17_r7 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xdummy_c18_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xb3_c19_r7 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c20_r7 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c21_r7 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c22_r7 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r7 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xm1_c14_r8 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c15_r8 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xb4_c16_r8 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c17_r8 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c18_r8 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c19_r8 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c20_r8 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c21_r8 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb3_c22_r8 d g3 s2 b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r8 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xm1_c14_r9 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb2_c15_r9 d g2 s2 b triode_unit_bare_w0p5_l20_f1
Xb1_c16_r9 d g1 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c17_r9 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c18_r9 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xb2_c19_r9 d g2 s2 b triode_unit_bare_w0p5_l20_f1
Xm1_c20_r9 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xm1_c21_r9 d gon s1 b triode_unit_bare_w0p5_l20_f1
Xb4_c22_r9 d g4 s2 b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r9 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c14_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c15_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c16_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c17_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c18_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c19_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c20_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c21_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c22_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r10 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c14_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c15_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c16_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c17_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c18_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c19_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c20_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c21_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c22_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r11 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c0_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c1_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c2_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c3_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c4_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c5_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c6_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c7_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c8_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c9_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c10_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c11_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c12_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c13_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c14_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c15_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c16_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c17_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c18_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c19_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c20_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c21_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c22_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c23_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c24_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c25_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c26_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c27_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c28_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c29_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c30_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c31_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c32_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c33_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c34_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c35_r12 b b b b triode_unit_bare_w0p5_l20_f1
Xdummy_c36_r12 b b b b triode_unit_bare_w0p5_l20_f1
.ends unit_array_max
