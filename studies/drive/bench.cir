* Supplies, the loop's reference and the held output
Vsupply vdd 0 {vdd}
Vref ref 0 %REFERENCE%
Vout out 0 %HOLD%

%BIAS%

%REPLICAS%

* Drive both gates from the error at in, gn = vgn0 + A (v(in) - v(ref)) and gp = vgp0 + A (v(in) - v(ref))
%DRIVE%

* Make in the dominant pole of the loop with Cloop to the reference, A x 0.5 pF or ten times that
Cloop x ref %CLOOP%

* Feed the signal current in the direction it has on the path's positive half-cycle
* Vport reads the current that reaches the in pin, past Cloop.
%SIGNAL%
Vport x in 0
%CELL%
