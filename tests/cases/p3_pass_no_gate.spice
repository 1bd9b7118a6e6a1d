* ldo_pass wiring with nothing on the gate
.subckt ldo_pass G VIN VOUT VSS
Cw0 VIN VOUT 3e-12
.ends ldo_pass
