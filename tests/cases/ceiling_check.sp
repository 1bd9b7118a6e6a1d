* output resistance of the amp_ceiling branch by ac, at mid-rail and at the knee
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param supply=1.98 branch=3u margin=0.15 level=0.99

vsupply vin 0 {supply}
ibias1 gsource 0 {branch}
xdiode1 gsource gsource vin vin sky130_fd_pr__pfet_01v8 w=4 l=1
vtop top 0 {supply-margin}
ibias2 gcascode 0 {branch}
xdiode2 gcascode gcascode top vin sky130_fd_pr__pfet_01v8 w=4 l=1
xsource mid gsource vin vin sky130_fd_pr__pfet_01v8 w=4 l=1
xcascode out gcascode mid vin sky130_fd_pr__pfet_01v8 w=4 l=1
vout out 0 dc {level} ac 1

.control
set num_threads=1
ac lin 1 1 1
let mid_ohm=1/mag(i(vout))
print mid_ohm
alterparam level=@KNEE@
reset
ac lin 1 1 1
let knee_ohm=1/mag(i(vout))
print knee_ohm
.endc
.end
