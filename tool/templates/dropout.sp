* dropout: VIN lowered from @VIN_MAX@ V until VOUT of ldo_core falls 1% below its value at @VIN_MAX@ V, written by tool/swelt benches
.param vdd=@VIN_MAX@ load_ma=@FULL_MA@ code=@CODE_MAX@
.param selected={code}
.param vref={(@VOUT_BASE@ + selected * @VOUT_STEP@) * @BETA@}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_core.spice

vsupply vin 0 @VIN_MAX@
ven en vin 0
ibias vin ibias @UNIT@
vreference vref 0 {vref}
xcore vin 0 vout vout vref en ibias ldo_core
iload vout 0 {load_ma * 1m}

.control
set num_threads=1
* VOUT at the highest supply, then the sweep from 50 mV above the edge that the row's
* limit allows, so that the steps far above dropout are not solved one by one
op
let vout_top=v(vout)
dc vsupply @DROPOUT_HIGH@ @DROPOUT_LOW@ -0.005
let vout_top=op1.vout_top
let edge=0.99*vout_top
meas dc vin_edge find v(vin) when v(vout)=edge fall=1
let dropout_mv=1000*(vin_edge-edge)
echo "vout_@VIN_MAX_NAME@_v = $&vout_top"
echo "vin_edge_v = $&vin_edge"
echo "dropout_mv = $&dropout_mv"
.endc
.end
