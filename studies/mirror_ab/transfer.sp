* Transfer of mirror_class_ab: ratio from 1 uA to 30 uA, ratio at 10 nA, operating points

* Supplies, common mode and the output held at vlo
Vsupply vdd 0 {vdd}
Vcell vdd vddcell 0
Vcm vcm 0 {vdd/2}
Vout out 0 0.3
Bsel sel 0 V = %SEL% * v(vdd)

%BIAS%

%REFERENCES%

* Ideal OTA A, solved for its output offset delta = gn - vgn0 = gp - vgp0 = A (v(in) - vdd/2)
Vdelta delta 0 0
Egn gn rn delta 0 1
Egp gp rp delta 0 1
Bin in 0 V = v(vcm) + v(delta) / %GAIN%

%DUT%

.control
* Sweep the offset past the rated current both ways
dc vdelta %LOW% %HIGH% %STEP%
let iin = -i(bin)
let iout = i(vout)
wrdata coarse.txt iin iout v(gn) v(gp)
let detail = %DETAIL%
if detail
  meas dc rest find v(delta) when iin=0
  meas dc positive find v(delta) when iin=30u
  meas dc negative find v(delta) when iin=-30u
  set rest_value = $&rest
  set positive_value = $&positive
  set negative_value = $&negative
  let fine_low = rest - 3m
  let fine_high = rest + 3m
  set fine_low_value = $&fine_low
  set fine_high_value = $&fine_high

  * Resolve the input near rest for the 10 nA figure
  dc vdelta $fine_low_value $fine_high_value 0.05m
  let iin = -i(bin)
  let iout = i(vout)
  wrdata fine.txt iin iout

  * Print the operating points at rest and at both peaks
  alter vdelta dc = $rest_value
  op
%PRINTS_REST%
  alter vdelta dc = $positive_value
  op
%PRINTS_POSITIVE%
  alter vdelta dc = $negative_value
  op
%PRINTS_NEGATIVE%
end
.endc
.end
