* psrr: supply rejection of ldo_core from VIN to VOUT, at the row's load, written by tool/swelt benches
.param vdd=@VDD@ load_ma=@FULL_MA@ code=@CODE@ esr_mohm=@ESR_MOHM@
.param selected={code}
.param vref={(@VOUT_BASE@ + selected * @VOUT_STEP@) * @BETA@}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_core.spice

vsupply vin 0 dc {vdd} ac 1
ven en 0 {vdd}
ibias vin ibias @UNIT@
vreference vref 0 {vref}
xcore vin 0 vout vout vref en ibias ldo_core

* output capacitor with its series resistance and inductance, and the load
cload vout cap_esl @CAPACITANCE@
lload cap_esl cap_esr @INDUCTANCE@
rload cap_esr 0 {esr_mohm * 1m}
iload vout 0 {load_ma * 1m}

.control
set num_threads=1
ac dec 20 10 10meg
let rejection_db=-db(v(vout))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_worst_db min rejection_db from=10 to=10meg
.endc
.end
