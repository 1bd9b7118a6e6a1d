* m1_vsg: source-follower VSG of the lvt input device in its own well, and its leakage with the gate at VIN
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param width=50 length=0.35 bias=1u
ibias 0 source {bias}
vgate gate 0 0
vdrain drain 0 0
xm1 drain gate source source sky130_fd_pr__pfet_01v8_lvt w={width} l={length} nf=1

* leakage: source at VIN - 50 mV, gate at VIN, drain at the fold node
vsupply supply 0 1.98
vsource2 source2 0 1.93
vdrain2 drain2 0 0.24
xm1leak drain2 supply source2 source2 sky130_fd_pr__pfet_01v8_lvt w={width} l={length} nf=1

.control
set num_threads=1
foreach w 20 50 100
  foreach l 0.35 0.5
    alterparam width=$w
    alterparam length=$l
    reset
    op
    let leak=abs(i(vdrain2))*1e6
    echo "m1 w=$w l=$l vsg_1u_v = $&v(source) leak_ua = $&leak"
  end
end
.endc
.end
