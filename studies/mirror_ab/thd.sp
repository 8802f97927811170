* Distortion of mirror_class_ab at 1 kHz and 30 uA peak, OTA A closed around in

* Supplies, common mode and the output held at vlo
Vsupply vdd 0 {vdd}
Vcell vdd vddcell 0
Vcm vcm 0 {vdd/2}
Vout out 0 0.3
Bsel sel 0 V = %SEL% * v(vdd)

%BIAS%

%REFERENCES%

* Drive in with the sine; Cloop makes in the dominant pole of the ideal OTA's loop
Isig 0 x sin(0 30u 1k)
Cloop x vcm %CLOOP%
Vport x in 0
Egn gn rn x vcm %GAIN%
Egp gp rp x vcm %GAIN%

%DUT%

.control
* Settle one period, keep two on a uniform grid
tran %TSTEP% 3m 1m %TSTEP%
linearize i(vout) i(vport) %UNSELECTED%
wrdata wave.txt i(vout) i(vport) %UNSELECTED%
.endc
.end
