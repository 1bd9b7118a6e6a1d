* @TITLE@
.subckt buffer_super IN OUT VIN VSS IBIAS

* bias mirror, one unit current for each unit device
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnp PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmp0 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2

* current source, M1 and the shunt together
@SOURCE@

* input device, well at its source
xm1 X IN OUT OUT @M1@

* sink of M1
@SINK@

* shunt loop
xm3 OUT X VSS VSS @M3@
.ends buffer_super
