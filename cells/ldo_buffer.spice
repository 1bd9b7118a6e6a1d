* ldo_buffer, hand-written
.subckt ldo_buffer IN OUT VIN VSS EN IBIAS SHUNT_DRIVE SHUNT_GATE

* bias mirrors
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnp PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmp0 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmpc CG PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmnc CG CG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4

* input follower and fold
xm1 A IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5
xmna A IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
xmcg SHUNT_DRIVE CG A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xmpx SHUNT_DRIVE PB VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=2

* shunt loops
xmd SHUNT_GATE SHUNT_GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm2 OUT SHUNT_GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5
xm3 Y SHUNT_GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xmp3 Y PB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2
xm4 VIN Y OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xmp1 OUT PB VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2

* the second loop has three high-impedance nodes, so this capacitor
* makes y its slow pole and keeps the inner loops stable
xcb1 Y VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcb2 Y VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* enable
xmpi ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmni ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmpe OUT EN VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmpb PB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmnb IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmnx SHUNT_GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ldo_buffer
