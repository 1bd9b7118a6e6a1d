* pass_leak: pass leakage per um of width at VIN 1.98 V, VOUT 0.8 V
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param length=0.22 vsg=0.05
vsource source 0 1.98
vgate gate 0 {1.98-vsg}
vdrain drain 0 0.8
xpass drain gate source source sky130_fd_pr__pfet_01v8 w=1000 l={length} nf=5

.control
set num_threads=1
foreach l 0.15 0.18 0.2 0.21 0.22 0.23 0.25
  foreach v 0 0.05
    alterparam length=$l
    alterparam vsg=$v
    reset
    op
    let density=abs(i(vdrain))/1000*1e9
    echo "leak l=$l vsg=$v na_per_um = $&density"
  end
end
.endc
.end
