* Drain current of one device size against its gate voltage

vdd vdd 0 {vdd}

* Hold the drain at its set voltage and sweep the gate away from the source rail
%CIRCUIT%

.control
%SWEEP%
.endc

.end
