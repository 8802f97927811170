* Copy-free core at code %CODE%: 1 kHz sine of 0.3 vdd peak at vin
%CORE%

* Integrate with Gear's method, as the conveyor study does
.option method=gear %OPTIONS%

.control
* Keep only the vectors the figures need, settle one period, keep whole periods on a uniform grid
save v(vout) v(vin) v(d)
tran %STEP% %STOP% %START% %MAXSTEP%
linearize v(vout) v(vin) v(d)
wrdata sine.txt v(vout) v(vin) v(d)
.endc
.end
