* stability: loop gain of ldo_core, broken by a probe between VOUT and VSENSE, written by tool/swelt benches
.param vdd=@VDD@ load_ma=@FULL_MA@ code=@CODE@ esr_mohm=@ESR_MOHM@ inject=0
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
xcore vin 0 vout sense vref en ibias ldo_core

* output capacitor with its series resistance and inductance, and the load
cload vout cap_esl @CAPACITANCE@
lload cap_esl cap_esr @INDUCTANCE@
rload cap_esr 0 {esr_mohm * 1m}
iload vout 0 {load_ma * 1m}

* tian probe: a voltage run and a current run
vprobe sense vout dc 0 ac {1-inject}
iprobe 0 vout dc 0 ac {inject}

.control
set num_threads=1
op
let vout_v=v(vout)
let vgate_v=v(xcore.gate)
let vea_v=v(xcore.ea)
echo "vout_v = $&vout_v"
echo "vgate_v = $&vgate_v"
echo "vea_v = $&vea_v"
ac dec 40 1 1e9
let tv=-v(vout)/v(sense)
alterparam inject=1
reset
ac dec 40 1 1e9
let isense=-i(vprobe)
let iout=1+i(vprobe)
let ti=iout/isense
let loop=(ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=1
let pm_deg=180+loop_phase
echo "pm_deg = $&pm_deg"
.endc
.end
