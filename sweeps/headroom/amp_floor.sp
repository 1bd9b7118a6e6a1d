* amp_floor: lowest output of the amplifier's output branch, a cascoded nfet sink at the branch current
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param supply=1.62 unit=1u share=2u

vsupply vin 0 {supply}

* sink gate from a unit diode, cascode gate from a long lvt diode at the unit current
ibias1 vin gsink {unit}
xdiode1 gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
ibias2 vin gcascode {unit}
xdiode2 gcascode gcascode 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* output branch: six unit sinks of which the pair's share is replaced by a source
xsink1 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink2 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink3 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink4 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink5 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xsink6 fold gsink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
ipair vin fold {share}
xcascode out gcascode fold 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=2
vout out 0 0.9

.control
set num_threads=1
foreach v 1.62 1.98
  alterparam supply=$v
  reset
  dc vout 0 1.2 0.001
  let branch_current=abs(i(vout))
  let resistance=1/abs(deriv(branch_current))
  meas dc resistance_mid find resistance at=0.6
  let knee=0.1*resistance_mid
  meas dc vout_knee when resistance=knee rise=1
  echo "floor vin=$v floor_v = $&vout_knee"
end
.endc
.end
