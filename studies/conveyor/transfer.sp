* Signal path at w = 1: DC transfer from vcm - 0.3 vdd to vcm + 0.3 vdd at vin
%PATH%

.control
dc vin %LOW% %HIGH% %STEP%
wrdata transfer.txt v(vin) i(vport1) i(vout1) i(vport2) i(vout2) v(vout) v(d) v(x) v(y) v(gn1) v(gp1) v(gn2) v(gp2) i(vpeak)
.endc
.end
