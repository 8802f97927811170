* Current difference of matched pairs over mismatch samples

vdd vdd 0 {vdd}

* Feed both halves from one tail and hold both drains at the same voltage
.subckt pair vdd
%PAIR%
.ends pair

* Place one pair for each sample
%INSTANCES%

.control
op
%PRINTS%
.endc

.end
