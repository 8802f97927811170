* Signal path at w = 1: 1 kHz sine of 0.3 vdd peak at vin
%PATH%

* Integrate with Gear's method. With the trapezoidal rule the sine at ss_hot_low_res shrank
* its steps until it ran past 10 minutes.
.option method=gear

.control
* Settle one period, keep whole periods on a uniform grid
tran %STEP% %STOP% %START% %STEP%
linearize v(vout) v(vin) i(vport1) i(vout1) i(vport2) i(vout2) i(vpeak)
wrdata sine.txt v(vout) v(vin) i(vport1) i(vout1) i(vport2) i(vout2) i(vpeak)
.endc
.end
