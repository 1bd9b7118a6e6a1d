* pass_drive: pass current per um of width at the lowest gate voltage, for the drive and wake conditions
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param length=0.22 vsd=0.15 vgate=0.55
vsource source 0 1.62
vgate gate 0 {vgate}
vdrain drain 0 {1.62-vsd}
xpass drain gate source source sky130_fd_pr__pfet_01v8 w=1000 l={length} nf=5

.control
set num_threads=1
foreach l 0.18 0.2 0.21 0.22 0.23 0.25
  foreach vg 0.5 0.55 0.6
    foreach v 0.15 0.42
      alterparam length=$l
      alterparam vgate=$vg
      alterparam vsd=$v
      reset
      op
      let density=abs(i(vdrain))/1000*1e6
      echo "pass l=$l vg=$vg vsd=$v ua_per_um = $&density"
    end
  end
end
.endc
.end
