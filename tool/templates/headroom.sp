* headroom: error amplifier output and pass gate of ldo_core at the least headroom, against the limits of the headroom stack, written by tool/swelt benches
.param vdd=@VIN_MIN@ load_ma=@FULL_MA@ code=@CODE_MAX@
.param selected={code}
.param vref={(@VOUT_BASE@ + selected * @VOUT_STEP@) * @BETA@}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_core.spice

vsupply vin 0 {vdd}
ven en 0 {vdd}
ibias vin ibias @UNIT@
vreference vref 0 {vref}
xcore vin 0 vout vout vref en ibias ldo_core
iload vout 0 {load_ma * 1m}

.control
set num_threads=1
op

* floors of the headroom stack: the amplifier output and VG,min of the pass gate
let ea_v=v(xcore.ea)
let vg_v=v(xcore.gate)
let ea_margin_mv=1000*(ea_v-@FLOOR@)
let vg_margin_mv=1000*(vg_v-@VG_MIN@)
echo "ea_v = $&ea_v"
echo "vg_v = $&vg_v"
echo "ea_margin_mv = $&ea_margin_mv"
echo "vg_margin_mv = $&vg_margin_mv"
let cg_vds_mv=1000*(v(xcore.ea)-v(xcore.x2))
let sink_vds_mv=1000*v(xcore.x2)
echo "cg_vds_mv = $&cg_vds_mv"
echo "sink_vds_mv = $&sink_vds_mv"
.endc
.end
