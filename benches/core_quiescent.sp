* core_quiescent: VIN current of ldo_core enabled with no load, IBIAS fed from a source of its own, written by tool/swelt benches
.param vdd=1.8 code=20
.param selected={code}
.param vref={(0.8 + selected * 0.02) * 0.5}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_core.spice

vsupply vin 0 {vdd}
ven en 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 1u
vreference vref 0 {vref}
xcore vin 0 vout vout vref en ibias ldo_core

.control
set num_threads=1
op
let core_iq_ua=-1e6*i(vsupply)
echo "core_iq_ua = $&core_iq_ua"
.endc
.end
