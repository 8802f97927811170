* triode bench: on-resistance of one triode unit at the divider's bias
* The gate is on at vdd, the source sits at vlo = 0.3 V and the drain 50 mV above it, as benches/array.sp
* holds the array, and the body is at vss (0 V).
Xdut d g s b triode_unit
Vgate g 0 {vdd}
Vdrain d 0 0.35
Vsource s 0 0.3
Vbody b 0 0

.control
op
let ron_ohm = 0.05 / abs(i(vdrain))
print ron_ohm
.endc
.end
