* triode bench: on-resistance of one triode unit at vgs = vdd/2 and vds = 50 mV
Xdut d g s b triode_unit
Vgate g 0 {vdd/2}
Vdrain d 0 0.05
Vsource s 0 0
Vbody b 0 0

.control
op
let ron_ohm = 0.05 / abs(i(vdrain))
print ron_ohm
.endc
.end
