* Copy gain of a 1:1 nfet_01v8 80/2 mirror over mismatch samples

%MODELS%
.option seed=%SEED%
.temp %TEMP%

vdd vdd 0 %VDD%
vcurrent current 0 27

* The copy drain is held at the diode voltage, so only mismatch moves the copy.
.subckt mirror vdd current
bin vdd in i=v(current)*1e-6
vin in gate 0
xdiode gate gate 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2
xcopy out gate 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2
ehold hold 0 gate 0 1
vout hold out 0
.ends mirror

* Place one mirror per sample
%INSTANCES%

.control
op

* Print the bias of one diode device and each sample's figures
let id = @m.x1.xdiode.msky130_fd_pr__nfet_01v8[id]
let gm = @m.x1.xdiode.msky130_fd_pr__nfet_01v8[gm]
let gm_over_id = gm/id
echo "input_current = $&id"
echo "gm_over_id = $&gm_over_id"
%PRINTS%
.endc

.end
