* Gate capacitance of one OTA C input device, pfet_01v8 400/8 at 2.5 uA

%MODELS%
.temp %TEMP%

vdd vdd 0 %VDD%
vgate gate 0 0.3
vdrain drain 0 0.5

* Feed each source with 2.5 uA, one device with its well at vdd, one with its well at its source
iwell vdd source_well 2.5u
xwell drain gate source_well vdd sky130_fd_pr__pfet_01v8 w=400 l=8
itied vdd source_tied 2.5u
xtied drain gate source_tied source_tied sky130_fd_pr__pfet_01v8 w=400 l=8

* Bias a third device in strong inversion for its oxide capacitance
xoxide vdd 0 vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=8

.control
op

* Print the bias and capacitances of the device with its well at vdd
* BSIM4 gives the transcapacitances cgs, cgd and cgb with a negative sign, so they are negated here.
let well_source_v = v(source_well)
let well_id = @m.xwell.msky130_fd_pr__pfet_01v8[id]
let well_gm = @m.xwell.msky130_fd_pr__pfet_01v8[gm]
let well_vth = @m.xwell.msky130_fd_pr__pfet_01v8[vth]
let well_cgg = @m.xwell.msky130_fd_pr__pfet_01v8[cgg]
let well_cgs = -@m.xwell.msky130_fd_pr__pfet_01v8[cgs]
let well_cgd = -@m.xwell.msky130_fd_pr__pfet_01v8[cgd]
let well_cgb = -@m.xwell.msky130_fd_pr__pfet_01v8[cgb]
echo "well_source_v = $&well_source_v"
echo "well_id = $&well_id"
echo "well_gm = $&well_gm"
echo "well_vth = $&well_vth"
echo "well_cgg = $&well_cgg"
echo "well_cgs = $&well_cgs"
echo "well_cgd = $&well_cgd"
echo "well_cgb = $&well_cgb"

* Print the same for the device with its well at its source
let tied_source_v = v(source_tied)
let tied_id = @m.xtied.msky130_fd_pr__pfet_01v8[id]
let tied_gm = @m.xtied.msky130_fd_pr__pfet_01v8[gm]
let tied_vth = @m.xtied.msky130_fd_pr__pfet_01v8[vth]
let tied_cgg = @m.xtied.msky130_fd_pr__pfet_01v8[cgg]
let tied_cgs = -@m.xtied.msky130_fd_pr__pfet_01v8[cgs]
let tied_cgd = -@m.xtied.msky130_fd_pr__pfet_01v8[cgd]
let tied_cgb = -@m.xtied.msky130_fd_pr__pfet_01v8[cgb]
echo "tied_source_v = $&tied_source_v"
echo "tied_id = $&tied_id"
echo "tied_gm = $&tied_gm"
echo "tied_vth = $&tied_vth"
echo "tied_cgg = $&tied_cgg"
echo "tied_cgs = $&tied_cgs"
echo "tied_cgd = $&tied_cgd"
echo "tied_cgb = $&tied_cgb"

* Print the oxide capacitance
let oxide_cgg = @m.xoxide.msky130_fd_pr__pfet_01v8[cgg]
echo "oxide_cgg = $&oxide_cgg"
.endc

.end
