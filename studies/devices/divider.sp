* Divider unit conductance and the current of the always-on group M1

vdd vdd 0 {vdd}

* Hold one unit with its gate at vdd, its body at 0 V, its source at vlo and its drain just above
%UNITS%

* Hold M1 with its gates at vdd, its body at 0 V and s1 at vlo, and sweep the other terminal
%GROUPS%

.control
op

* Print each unit's conductance, drain current over drain voltage
%CONDUCTANCES%

* Sweep each group's other terminal from vlo down to 0 V and write the current out of it
%CURVES%
.endc

.end
