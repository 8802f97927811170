* Ratio of two matched res_xhigh_po resistors over mismatch samples

vlow low 0 {0.5*vdd}
vhigh high low {0.3*vdd}

* Give both resistors of a pair the same voltage and a sense source each
.subckt pair high low
vsense_first high first 0
xfirst first low 0 %DEVICE% l=%LENGTH%
vsense_second high second 0
xsecond second low 0 %DEVICE% l=%LENGTH%
.ends pair

* Place one pair for each sample
%INSTANCES%

.control
op
%PRINTS%
.endc

.end
