* amp_ceiling: highest output of the amplifier's output branch, a cascoded pfet current source at the branch current
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param supply=1.98 branch=3u margin=0.15

vsupply vin 0 {supply}

* source gate from a diode at the branch current
ibias1 gsource 0 {branch}
xdiode1 gsource gsource vin vin sky130_fd_pr__pfet_01v8 w=4 l=1

* cascode gate one vsg below a node that sits the margin under vin
vtop top 0 {supply-margin}
ibias2 gcascode 0 {branch}
xdiode2 gcascode gcascode top vin sky130_fd_pr__pfet_01v8 w=4 l=1

* output branch
xsource mid gsource vin vin sky130_fd_pr__pfet_01v8 w=4 l=1
xcascode out gcascode mid vin sky130_fd_pr__pfet_01v8 w=4 l=1
vout out 0 0.9

.control
set num_threads=1
foreach v 1.62 1.98
  alterparam supply=$v
  reset
  dc vout 0.8 $v 0.001
  let branch_current=abs(i(vout))
  let resistance=1/abs(deriv(branch_current))
  let half=$v/2
  meas dc resistance_mid find resistance at=half
  let knee=0.1*resistance_mid
  meas dc vout_knee when resistance=knee fall=1
  let drop = $v - vout_knee
  echo "ceiling vin=$v drop_v = $&drop"
end
.endc
.end
