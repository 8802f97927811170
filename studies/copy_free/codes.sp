* Copy-free core: DC transfer of vin over vcm +- 0.3 vdd at each code
%CORE%

.control
%SWEEPS%
.endc
.end
