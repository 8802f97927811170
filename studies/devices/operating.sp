* Operating points of one device size: the bias pass

vdd vdd 0 {vdd}

* Bias each case by its own sources
* A case of mode fixed holds every terminal. A case of mode source holds gate, drain and body
* and feeds its free source from a current source.
%CIRCUITS%

.control
op

* Print the terminal voltages, the drain current and one unit's operating parameters
%PRINTS%
.endc

.end
