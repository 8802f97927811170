* Copy-free core at code %CODE%: input-referred noise at vin = vcm, and the gain from OTA D's input
%CORE%

.control
* Keep each device's integrated share, in V^2
set sqrnoise
noise v(vout) vin dec %PER_DECADE% %LOW% %HIGH% 1
print inoise_total
set filetype=ascii
write noise.raw

* Take the gain from vin to vout, then from OTA D's input to vout
ac dec %PER_DECADE% %LOW% %HIGH%
wrdata input.txt real(v(vout)) imag(v(vout))
alter vin acmag = 0
alter vtest acmag = 1
ac dec %PER_DECADE% %LOW% %HIGH%
wrdata test.txt real(v(vout)) imag(v(vout))
.endc
.end
