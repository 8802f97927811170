* Signal path at w = 1: quasi-static transfer, a slow ramp from vcm - 0.3 vdd to vcm + 0.3 vdd at vin
%PATH%

* Integrate with Gear's method. With the trapezoidal rule the ramp of seed 10 shrank its
* steps near the crossover until it ran past 10 minutes.
.option method=gear

.control
* Hold the low end for the settling time, then ramp and keep a uniform grid
tran %STEP% %STOP% %START% %STEP%
linearize v(vin) i(vport1) i(vout1) i(vport2) i(vout2) v(vout) v(d) v(x) v(y) v(gn1) v(gp1) v(gn2) v(gp2) i(vpeak)
wrdata transfer.txt v(vin) i(vport1) i(vout1) i(vport2) i(vout2) v(vout) v(d) v(x) v(y) v(gn1) v(gp1) v(gn2) v(gp2) i(vpeak)
.endc
.end
