* Copy-free core: vin ramped over vcm +- 0.3 vdd at each code of one sign in turn
%CORE%

* Integrate with Gear's method, as the sine deck does
.option method=gear

.control
* Keep the ramps on a uniform grid, each after its settling time
save v(vin) v(vout) v(d)
tran %STEP% %STOP% 0 %MAXSTEP%
linearize v(vin) v(vout) v(d)
wrdata ramps.txt v(vin) v(vout) v(d)
.endc
.end
