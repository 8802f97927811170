* Conveyor with ideal drive: slow ramp of the input current from minus to plus the peak, after a start from none
%BENCH%

* Integrate with Gear's method, as studies/conveyor does
.option method=gear

.control
* Hold the low end for the settling time, then ramp and keep a uniform grid
tran %STEP% %STOP% %START% %STEP%
linearize i(vport) i(vout)
wrdata ramp.txt i(vport) i(vout)
.endc
.end
