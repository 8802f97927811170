* Drain current noise measurement against a resistor and against the kit's other thermal noise model

vdd vdd 0 {vdd}
vinput input 0 0 ac 1

* Measure a 1 kOhm resistor through the same sense as the devices
vreference_drive reference_drive 0 0
vreference_sense reference_drive reference 0
rreference reference 0 1k
hreference reference_noise 0 vreference_sense 1

* Hold the device at the voltages of its point in the data
%CIRCUIT%

.control
op
%PRINTS%
.endc

.end
