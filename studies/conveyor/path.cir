* Supplies and references
Vsupply vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlo vlo 0 %VLO%

* Drive vin and turn it into the input current through R1
Vin vin 0 dc {vdd/2} %WAVE%
XR1 vin x 0 %RESISTOR% l=%LENGTH%

* Read the peak current, 0.3 vdd across a copy of R1
Vpeak peak vcm {%SWING%*vdd}
XRpeak peak vcm 0 %RESISTOR% l=%LENGTH%

%BIAS%

%REFERENCES%

%OUTPUT_REFERENCES%

* OTA A holds x at vcm, and Cx makes x the dominant pole of its loop
%OTA_A%
Cx x vcm %CLOOP%
Vport1 x in1 0
Xinput in1 gn1 gp1 out1 0 cn cp vdd 0 mirror_class_ab
Vout1 out1 s1 0

* OTA B drives d so that s1 sits at vlo
Eb d vlo vlo s1 %GAIN%
Cs1 s1 vlo %CLOOP%
Xdivider d s1 s2 vdd vdd vdd vdd vdd vdd 0 unit_array

* OTA C drives the output conveyor so that s2 follows %REFERENCE%
%OTA_C%
Cs2 s2 %REFERENCE% %CLOOP%
Vport2 s2 in2 0
Xoutput in2 gn2 gp2 out2 cn cp vdd 0 mirror_straight
Vout2 y out2 0

* OTA D holds y at vcm through R2
* Its output sees 100 Ohm and a diode to each rail. Without them Newton's method settled
* with vout near -24 kV, where the kit's res_xhigh_po body turns negative.
Ed drive vcm vcm y %GAIN%
Rdrive drive vout 100
Dhigh vout vdd rail
Dlow 0 vout rail
.model rail d is=1e-15
Cy y vcm %CLOOP%
XR2 vout y 0 %RESISTOR% l=%LENGTH%

* Load vout with 2 pF and the next block's R1
Cload vout 0 2p
XR3 vout vcm 0 %RESISTOR% l=%LENGTH%

.nodeset v(x)={vdd/2} v(y)={vdd/2} v(vout)={vdd/2} v(s1)=%VLO% v(s2)=%VLO% v(d)=%VLO%
