* res_xhigh_po resistors at two lengths, each holding 0.3 vdd with one end at vdd/2

vlow low 0 {0.5*vdd}

* Hold each resistor between vdd/2 and vdd/2 + 0.3 vdd, with its substrate at 0 V
%RESISTORS%

* Read the sheet resistance parameter of the corner, where the model set has one
%SHEET%

.control
op
%PRINTS%
.endc

.end
