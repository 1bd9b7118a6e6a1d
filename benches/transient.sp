* transient: VOUT of ldo_core for a load step from 0.1 mA to 5 mA with a 1 us edge, written by tool/swelt benches
.param vdd=1.8 code=20 esr_mohm=1 light_ma=0.1 heavy_ma=5
.param selected={code}
.param vref={(0.8 + selected * 0.02) * 0.5}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_core.spice

vsupply vin 0 {vdd}
ven en 0 {vdd}
ibias vin ibias 1u
vreference vref 0 {vref}
xcore vin 0 vout vout vref en ibias ldo_core

cload vout cap_esl 1u
lload cap_esl cap_esr 1n
rload cap_esr 0 {esr_mohm * 1m}
iload vout 0 pwl(0 {light_ma * 1m} 5u {light_ma * 1m} 6u {heavy_ma * 1m} 40u {heavy_ma * 1m} 41u {light_ma * 1m})

* a resistor of 1 TOhm from every node to ground, at most 2 pA: without it ngspice, with the
* settings of signoff run (ngbehavior=hsa), stalled for more than ten minutes on the sized
* core at ss_cold and ss_hot and 1.62 V while the circuit sat still before the step
.option rshunt=1e12

.control
set num_threads=1
tran 10n 70u
meas tran vout_before avg v(vout) from=4u to=5u
meas tran vout_low min v(vout) from=5u to=40u
meas tran vout_loaded avg v(vout) from=38u to=40u
meas tran vout_high max v(vout) from=41u to=70u
let undershoot_mv=1000*(vout_before-vout_low)
let overshoot_mv=1000*(vout_high-vout_loaded)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
