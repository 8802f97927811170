* Conductance of one nfet_01v8 0.5/14 triode unit with its gate at vdd and 50 mV below

%MODELS%
.temp %TEMP%

vdd vdd 0 %VDD%
vlow low 0 {%VDD% - 0.05}
vsource source 0 0.3

* Give each unit its own drain source at 0.35 V
vdrain_full drain_full 0 0.35
xfull drain_full vdd source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=14
vdrain_low drain_low 0 0.35
xlow drain_low low source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=14

.control
op

* Print the conductance of each unit, drain current over 50 mV
let full_conductance = -i(vdrain_full)/0.05
let full_gds = @m.xfull.msky130_fd_pr__nfet_01v8[gds]
echo "full_conductance = $&full_conductance"
echo "full_gds = $&full_gds"

let low_conductance = -i(vdrain_low)/0.05
let low_gds = @m.xlow.msky130_fd_pr__nfet_01v8[gds]
echo "low_conductance = $&low_conductance"
echo "low_gds = $&low_gds"
.endc

.end
