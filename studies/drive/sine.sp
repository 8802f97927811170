* Conveyor with ideal drive: 1 kHz sine of the peak current into in
%BENCH%

* Integrate with Gear's method, as studies/conveyor does
.option method=gear

.control
* Settle one period, keep two whole periods on a uniform grid
tran %STEP% %STOP% %START% %STEP%
linearize i(vport) i(vout) v(gn) v(rn)
wrdata sine.txt i(vport) i(vout) v(gn) v(rn)
.endc
.end
