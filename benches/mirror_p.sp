* mirror_p bench: ratio error of the pfet bias mirror from 1 uA to 15 uA, output at vdd/2
Xdut in out s b mirror_simple_p
Iin in sense 1u
Vsense sense 0 0
Vout out 0 {vdd/2}
Vsource s 0 {vdd}
Vbody b 0 {vdd}

.control
dc Iin 1u 15u 0.5u

* Compare the copy's current with the input at each step
let input = i(vsense)
let copy = i(vout)
let ratio_error_pct = vecmax(abs(copy / input - 1)) * 100
print ratio_error_pct
.endc
.end
