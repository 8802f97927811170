* mirror bench: ratio error of the nfet bias mirror from 1 uA to 15 uA, output at vdd/2
Xdut in out s b mirror_simple
Iin vdd_node in 1u
Vsupply vdd_node 0 {vdd}
Vout out 0 {vdd/2}
Vsource s 0 0
Vbody b 0 0

.control
dc Iin 1u 15u 0.5u

* Compare the copy's current with the input at each step
let input = -i(vsupply)
let copy = -i(vout)
let ratio_error_pct = vecmax(abs(copy / input - 1)) * 100
print ratio_error_pct
.endc
.end
