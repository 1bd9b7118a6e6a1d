* @TITLE@
.subckt buffer_follower IN OUT VIN VSS IBIAS

* bias mirror, one unit current for each unit device
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnp PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmp0 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2

* current source
@SOURCE@

* input device, well at its source
xm1 VSS IN OUT OUT @M1@
.ends buffer_follower
