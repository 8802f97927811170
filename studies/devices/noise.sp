* Operating points of one device size: the noise pass

vdd vdd 0 {vdd}

* Feed the noise analyses from a source that drives nothing
vinput input 0 0 ac 1

* Hold every terminal at the voltage that the bias pass found
* The drain returns through a 0 V source, and a 1 ohm transresistance turns its current
* into the noise output, so the output spectrum in V/sqrt(Hz) is the drain current noise in A/sqrt(Hz).
%CIRCUITS%

.control
op

* Print each case's drain current, then its drain current noise from 10 Hz to 1 GHz
%PRINTS%
.endc

.end
