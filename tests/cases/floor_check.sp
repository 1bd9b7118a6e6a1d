* output resistance of the amp_floor branch by ac, at 0.6 V and at the knee
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param supply=1.62 unit=1u level=0.6

vsupply vin 0 {supply}
ibias1 vin gsink {unit}
xdiode1 gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
ibias2 vin gcascode {unit}
xdiode2 gcascode gcascode 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
xsink1 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink2 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink3 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink4 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink5 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink6 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
ipair vin fold 2u
xcascode out gcascode fold 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=2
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
