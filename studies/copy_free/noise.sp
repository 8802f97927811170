* Copy-free core at code %CODE%: input-referred noise at vin = vcm
%CORE%

.control
* Give each resistor's noise source the value that the resistor has at the operating point
op
%VALUES%

noise v(vout) vin dec %PER_DECADE% %LOW% %HIGH%
print inoise_total
print onoise_total
setplot previous
set filetype=ascii
write noise.raw
.endc
.end
