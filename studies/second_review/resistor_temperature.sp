* Temperature coefficient of a model resistor with a constant and a voltage-dependent value

.temp %TEMP%

* Give both resistors the same model, as the kit does for the res_xhigh_po body
.model body r tc1=-2.5e-3 tc2=0 tnom=25
vconstant constant 0 1
rconstant constant 0 body r=1000
vdependent dependent 0 1
rdependent dependent 0 body r={1000*(1 + 0*v(dependent))}

.control
op
let constant = -1/i(vconstant)
let dependent = -1/i(vdependent)
echo "constant = $&constant"
echo "dependent = $&dependent"
.endc

.end
