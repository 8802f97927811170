* string bench: worst tap error of the resistor string as a share of the end-to-end voltage
Xdut a b t1 t2 t3 t4 t5 t6 t7 sub res_string
Vtop a 0 {vdd}
Vbottom b 0 0
Vsubstrate sub 0 0

.control
op

* Compare each tap with the straight line between the ends
let span = v(a) - v(b)
let error = vector(7)
let error[0] = v(t1) - (v(a) - span * 1 / 8)
let error[1] = v(t2) - (v(a) - span * 2 / 8)
let error[2] = v(t3) - (v(a) - span * 3 / 8)
let error[3] = v(t4) - (v(a) - span * 4 / 8)
let error[4] = v(t5) - (v(a) - span * 5 / 8)
let error[5] = v(t6) - (v(a) - span * 6 / 8)
let error[6] = v(t7) - (v(a) - span * 7 / 8)
let tap_inl_pct = vecmax(abs(error)) / span * 100
print tap_inl_pct
.endc
.end
