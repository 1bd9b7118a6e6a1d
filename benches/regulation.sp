* regulation: load and line regulation of ldo_core, from operating points, written by tool/swelt benches
.param vdd=1.8 load_ma=0 code=20
.param selected={code}
.param vref={(0.8 + selected * 0.02) * 0.5}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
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

* load step at the row's supply, in ten steps because one step of the full load can
* land the solver on a false point far below ground
dc iload 0 5m 500u
let vout_0ma=v(vout)[0]
let vout_full=v(vout)[10]
let load_mv=1000*abs(vout_0ma-vout_full)
let lift_mv=1000*(vout_0ma-2*v(vref)[0])
let gate_room_mv=1000*(v(vin)[0]-v(xcore.gate)[0])
echo "vout_0ma_v = $&vout_0ma"
echo "vout_5ma_v = $&vout_full"
echo "load_mv = $&load_mv"
echo "lift_mv = $&lift_mv"
echo "gate_room_mv = $&gate_room_mv"

* supply step at the row's load
dc vsupply 1.62 1.98 0.036
let vout_low=v(vout)[0]
let vout_high=v(vout)[10]
let line_mv_per_v=1000*abs(vout_high-vout_low)/0.36
echo "vout_162_v = $&vout_low"
echo "vout_198_v = $&vout_high"
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
