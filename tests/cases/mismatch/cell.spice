* a small core
.subckt ldo_core VIN VSS VOUT VSENSE VREF EN IBIAS
xe1a X1 VFB T T sky130_fd_pr__pfet_01v8_lvt w=48 l=20
xe2a X2 VREF T T sky130_fd_pr__pfet_01v8_lvt w=48 l=20
xns1a X1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w=20 l=20
xns2a X2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 mult=4
xrd1 VSENSE VFB VSS sky130_fd_pr__res_high_po_2p85 l=470
xcc1 VSENSE X2 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xbuffer EA GATE VIN VSS EN IBUF FB FB ldo_buffer
.ends ldo_core
