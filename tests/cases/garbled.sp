* garbled probe deck
.lib @MODELS@ @PROCESS@
.temp @TEMP@
xm1 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=nokit l=0.35
.control
op
echo "m1 w=50 vsg_1u_v = $&v(source)"
.endc
.end
