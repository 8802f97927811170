* One res_xhigh_po_5p73 in .noise, read as its short-circuit noise current

* Feed the noise analysis from a source that drives nothing
vinput input 0 0 ac 1

* Hold the resistor as R1 of the multiplier, its r1 end at vdd/2 through the 0 V sense,
* its r0 end 0.3 vdd above, and its body at 0 V
vlow low 0 {0.5*vdd}
vsense low sense 0
vacross high low {0.3*vdd}
xresistor high sense 0 %DEVICE% l=%LENGTH%

* Turn the sense current into the noise output at 1 V/A
hnoise output 0 vsense 1

* Add the case's noise source
%NOISE_SOURCE%

.control
op
let resistance = (v(high) - v(sense))/(-i(vsense))
print resistance
noise v(output) vinput dec %POINTS% %LOW% %HIGH%
let noise_current = onoise_total
print noise_current
.endc

.end
