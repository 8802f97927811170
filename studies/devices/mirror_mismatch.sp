* Copy error of 1:1 mirrors over mismatch samples

vdd vdd 0 {vdd}

* Hold the copy drain at the diode voltage, so that only mismatch moves the copy
.subckt mirror vdd
%MIRROR%
.ends mirror

* Place one mirror for each sample
%INSTANCES%

.control
op
%PRINTS%
.endc

.end
