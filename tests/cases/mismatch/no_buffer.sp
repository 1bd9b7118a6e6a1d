* accuracy: VOUT of ldo_core against its code at 1 mA
.param vdd=1.8 load_ma=1 code=0
.param selected={code}
.param target={0.8 + selected * 0.02}
.param vref={target / 2}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_pass.spice
.include ../cells/ldo_core.spice

vsupply vin 0 {vdd}
ven en vin 0
ibias vin ibias 1u
vreference vref 0 {vref}
xcore vin 0 vout vout vref en ibias ldo_core
iload vout 0 {load_ma * 1m}

.control
set num_threads=1
op
let vout_error_pct=100*(v(vout)-2*v(vref))/(2*v(vref))
echo "vout_error_pct = $&vout_error_pct"
.endc
.end
