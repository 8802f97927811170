* Copy-free core at code %CODE%: operating point at vin = vcm, and the DC transfer
%CORE%

.control
* Read the currents, the resistor values and the nodes at rest
op
let vin_dc_current = -i(vin)
let output_dc_current = i(vdrive)
let sign_current = i(vport)
let peak_current = -i(vpeak)
let r1 = (v(vin) - v(s1)) / vin_dc_current
let sink1 = v(s1) / i(vsink1)
let r2 = (v(vout) - v(s2)) / i(vr2)
let sink2 = v(s2) / i(vsink2)
let load = (v(vout) - v(vlo)) / i(vload)
let rpeak = (v(peak) - v(vcm)) / peak_current
let vs1 = v(s1)
let vs2 = v(s2)
let vs2n = v(s2n)
let vd = v(d)
let vout_rest = v(vout)
print vin_dc_current
print output_dc_current
print sign_current
print peak_current
print r1
print sink1
print r2
print sink2
print load
print rpeak
print vs1
print vs2
print vs2n
print vd
print vout_rest

* Sweep vin over vcm +- 0.3 vdd, the check on the ramps of codes.sp
dc vin %LOW% %HIGH% %STEP%
wrdata sweep.txt v(vin) v(vout) v(d) v(m1) i(vm1)
.endc
.end
