* ldo_pass cell at the wake and leakage conditions of the headroom report
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.include @CELLS@/ldo_pass.spice
vsource source 0 @VIN@
vgate gate 0 @VGATE@
vdrain drain 0 @VDRAIN@
xpass gate source drain 0 ldo_pass
.control
set num_threads=1
op
let current=abs(i(vdrain))
echo "pass_current_a = $&current"
.endc
.end
