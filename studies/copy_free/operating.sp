* Copy-free core at code %CODE%: operating point at vin = vcm, resistor values and Ron1
%CORE%

.control
op
let vin_dc_current = -i(vin)
let output_dc_current = i(vdrive)
let peak = -i(vpeak)
let r1 = (v(vin) - v(s1)) / vin_dc_current
let sink1 = v(s1) / i(vsink1)
let r2 = (v(vout) - v(s2)) / i(vr2)
let sink2 = v(s2) / i(vsink2)
let load = (v(vout) - v(vlo)) / i(vload)
let vs1 = v(s1)
let vs2 = v(s2)
let vd = v(d)
let vout_rest = v(vout)
print vin_dc_current
print output_dc_current
print peak
print r1
print sink1
print r2
print sink2
print load
print vs1
print vs2
print vd
print vout_rest

* Take Ron1 as the slope of M1's voltage over its current around vin = vcm
dc vin %LOW% %HIGH% %STEP%
let drop = v(m1) - v(d)
let ron1 = (drop[2] - drop[0]) / (i(vm1)[2] - i(vm1)[0])
print ron1
.endc
.end
