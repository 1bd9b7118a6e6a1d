* ldo_buffer, hand-written
.subckt ldo_buffer IN OUT VIN VSS EN IBIAS FB_DRIVE FB_GATE

* bias mirrors, one microampere for each unit device
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnp PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmp0 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmpc CG PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmnc CG CG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1

* input pair, its second half driven from the shifted output
xmpt1 S PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmpt2 S PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmpt3 S PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmpt4 S PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xm1 A IN S S sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4
xm1b VSS FB_GATE S S sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4

* level shift, one microampere through the resistor chain
xr1 OUT R1 VSS sky130_fd_pr__res_high_po_0p35 l=54
xr2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=54
xr3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=54
xr4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=54
xr5 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=54
xr6 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 l=54
xr7 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 l=54
xr8 R7 FB_DRIVE VSS sky130_fd_pr__res_high_po_0p35 l=54
xmnr FB_DRIVE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xcr OUT FB_DRIVE sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* fold, split evenly between the two loops
xmna1 A IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmna2 A IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmna3 A IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmna4 A IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcg1 D CG A VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xmcg2 D CG A VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm3a Y CG A VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm3b Y CG A VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2

* first loop, into the pull-down
xmpx1 D PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmpx2 D PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xmd D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xm2a OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xm2b OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xm2c OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xm2d OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1

* second loop, into the pull-up
xmp3 Y PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2
xm4 OUT Y VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5

* y integrates the second loop below the zero of the resistor chain and
* the capacitors, and the chain sets the loop's conductance above it
xrz1 Y Z1 VSS sky130_fd_pr__res_high_po_0p35 l=110
xrz2 Z1 Z2 VSS sky130_fd_pr__res_high_po_0p35 l=110
xrz3 Z2 Z3 VSS sky130_fd_pr__res_high_po_0p35 l=110
xrz4 Z3 Z4 VSS sky130_fd_pr__res_high_po_0p35 l=110
xrz5 Z4 Z5 VSS sky130_fd_pr__res_high_po_0p35 l=110
xrz6 Z5 Z6 VSS sky130_fd_pr__res_high_po_0p35 l=110
xrz7 Z6 Z7 VSS sky130_fd_pr__res_high_po_0p35 l=110
xrz8 Z7 Z VSS sky130_fd_pr__res_high_po_0p35 l=110
xcb1 Z VIN sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcb2 Z VIN sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* enable
xmpi ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmni ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmpe OUT EN VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmpy Y EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmpb PB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmnb IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmnx D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ldo_buffer
