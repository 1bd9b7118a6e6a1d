* ldo_pass wiring for the p3 hand check, 10 pF on the gate in two pieces
.subckt ldo_pass G VIN VOUT VSS
Cw0 G VSS 6e-12
Cw1 VIN G 4e-12
Cw2 VIN VOUT 3e-12
.ends ldo_pass
