* Supplies and references
Vsupply vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlo vlo 0 {%VLO_RATIO%*vdd/2}

* Drive vin and take its current through R1 into s1
Vin vin 0 dc {vdd/2} %WAVE%
%R1%

* Sink the DC part of that current from s1
%SINK1%
Vsink1 sink1 0 0

* Read the peak current, 0.3 vdd across a copy of R1
Vpeak peak vcm {%SWING%*vdd}
%PEAK%

* Bits: M2 takes each bit and not b5, M2n each bit and b5
%BITS%

* OTA B drives d so that s1 sits at vlo
%OTA_B%

* Divider: M1 from s1 to d, M2 from d to s2, M2n from d to s2n, with Vm1 reading M1's current
Vm1 s1 m1 0
Xdivider d m1 s2 s2n vdd g0 g1 g2 g3 g4 n0 n1 n2 n3 n4 0 %DIVIDER%

* OTA D drives vout so that s2 follows s1, and Vdrive reads its output current
* Vtest adds a voltage at OTA D's input for the gain from there to the input.
Vtest test_d 0 dc 0 ac 0
%OTA_D%
Vdrive drive vout 0
%R2%
Vr2 r2 s2 0
%SINK2%
Vsink2 sink2 0 0

* OTA C holds s2n at s1 through the sign mirror's inverting branch
%BIAS%

%REFERENCES%

%OTA_C%
Vport s2n port 0
Xsign port gn gp copy vdd cn cp vdd 0 mirror_class_ab

* Return the copy into s2 while b5 is high, and park it at vlo while b5 is low
* The switches are resistors of 1 Ohm and 1 TOhm, set for each code, because b5 never
* moves within a run and ngspice's switch model forced gmin stepping at every DC point.
Rreturn copy s2 %RETURN%
Rpark copy vlo %PARK%

* Load vout with 2 pF and a copy of R1 returned to vlo
Cload vout 0 %LOAD_CAPACITANCE%
%LOAD%
Vload load vlo 0

%NOISE%

.nodeset v(s1)={%VLO_RATIO%*vdd/2} v(s2)={%VLO_RATIO%*vdd/2} v(s2n)={%VLO_RATIO%*vdd/2} v(d)={%VLO_RATIO%*vdd/2} v(vout)={vdd/2}
%CHAINS%
