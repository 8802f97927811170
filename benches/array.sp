* array bench: each binary group against the 31-unit group, in triode at vds = 50 mV
* s1 and s2 sit at vlo = 0.3 V as in the multiplier, d 50 mV above them, and a gate that is on at vdd.
Xdut d s1 s2 gon g0 g1 g2 g3 g4 b unit_array
Vcommon d 0 0.35
Vterminal1 s1 0 0.3
Vterminal2 s2 0 0.3
Von gon 0 {vdd}
Vbody b 0 0

* Turn on bit k alone at step k of a sweep of code
Vcode code 0 0
Bbit0 g0 0 V = {vdd} * u(0.5 - abs(v(code) - 0))
Bbit1 g1 0 V = {vdd} * u(0.5 - abs(v(code) - 1))
Bbit2 g2 0 V = {vdd} * u(0.5 - abs(v(code) - 2))
Bbit3 g3 0 V = {vdd} * u(0.5 - abs(v(code) - 3))
Bbit4 g4 0 V = {vdd} * u(0.5 - abs(v(code) - 4))

.control
dc vcode 0 4 1

* Weigh each group against M1 in units of one unit
let error = 31 * i(vterminal2) / i(vterminal1) - 2 ^ v(code)
print v(code) v(g0) v(g4) error
let weight_error_lsb = vecmax(abs(error))
print weight_error_lsb
.endc
.end
