* res_xhigh_po_0p35 sized for 20 kOhm at tt, held at the peak input voltage

%MODELS%
.temp %TEMP%

* Hold one end at vcm and the other at vcm + 0.3 vdd
vcm low 0 {0.5*%VDD%}
vpeak high low {0.3*%VDD%}
xr1 high low 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* Read the sheet resistance that the corner sets
vsheet sheet 0 1
rsheet sheet 0 r={sw_sky130_fd_pr__res_xhigh_po_rs}

.control
op
let voltage = v(high) - v(low)
let current = -i(vpeak)
let resistance = voltage/current
let sheet_resistance = -1/i(vsheet)
echo "peak_voltage = $&voltage"
echo "peak_current = $&current"
echo "resistance = $&resistance"
echo "sheet_resistance = $&sheet_resistance"
.endc

.end
