* Cascoded copy stages: the current of a copy under its cascode against the cascode's drain

vdd vdd 0 {vdd}

* Bias the cascode gates as benches/mirror_ab.sp does
%BIAS%

* Set each gate with a diode-connected stage carrying its current, and hang a copy stage from it
%CIRCUITS%

.control
op
%PRINTS%
%SWEEPS%
.endc

.end
