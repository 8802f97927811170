* array bench: M2 at every code against the 31-unit group M1, in triode at vds = 50 mV
* s1 and s2 sit at vlo = 0.3 V as in the multiplier, d 50 mV above them, and a gate that is on at vdd.
Xdut d s1 s2 gon g0 g1 g2 g3 g4 b unit_array
Vcommon d 0 0.35
Vterminal1 s1 0 0.3
Vterminal2 s2 0 0.3
Von gon 0 {vdd}
Vbody b 0 0

* Step a sweep through the codes 1 to 31 and turn on bit k where bit k of the code is set
Vcode code 0 1
Bbit0 g0 0 V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bbit1 g1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bbit2 g2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bbit3 g3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bbit4 g4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

.control
dc vcode 1 31 1

* Weigh M2 against M1 in units of one unit: the error of each code in LSB, and the worst over all codes
let bits = (v(g0) + 2 * v(g1) + 4 * v(g2) + 8 * v(g3) + 16 * v(g4)) / v(gon)
let error = 31 * i(vterminal2) / i(vterminal1) - v(code)
print v(code) bits error
set wr_singlescale
set wr_vecnames
wrdata array_error.txt v(code) bits error
let weight_error_lsb = vecmax(abs(error))
print weight_error_lsb
.endc
.end
