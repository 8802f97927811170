* Drain current of a copy with its gate held near the far rail

vdd vdd 0 {vdd}

* Hold each copy at its drain voltage with its gate a set step from the far rail
%CIRCUITS%

.control
op
%PRINTS%
.endc

.end
