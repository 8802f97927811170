* Divider at code 011111 with held terminals: v(d) at the peak current of M1 and M2, and M1 with d at 0 V

* Supplies and references
Vsupply vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* Read the peak current, 0.3 vdd across a copy of R1
Vpeak peak vcm {%SWING%*vdd}
XRpeak peak vcm 0 %RESISTOR% l=%LENGTH%

* Hold s1 and s2 at vlo and draw the current of both arrays out of d
Vs1 s1 0 %VLO%
Vs2 s2 0 %VLO%
Idraw d 0 0
Xdivider d s1 s2 vdd vdd vdd vdd vdd vdd 0 unit_array

* Hold a second array's d at 0 V
Vsat_s1 sat_s1 0 %VLO%
Vsat_s2 sat_s2 0 %VLO%
Vsat_d sat_d 0 0
Xsaturation sat_d sat_s1 sat_s2 vdd vdd vdd vdd vdd vdd 0 unit_array

.control
op
let peak = -i(vpeak)
let m1_at_zero = -i(vsat_s1)
let m2_at_zero = -i(vsat_s2)
print peak
print m1_at_zero
print m2_at_zero

* Draw twice the peak out of d, so that M1 and M2 each carry it
let both = 2 * peak
let step = both / 200
set both = $&both
set step = $&step
dc idraw 0 $both $step
let m1_current = -i(vs1)
let m2_current = -i(vs2)
let lowest_vd = vecmin(v(d))
let m1_at_end = m1_current[length(m1_current) - 1]
let m2_at_end = m2_current[length(m2_current) - 1]
print lowest_vd
print m1_at_end
print m2_at_end
.endc
.end
