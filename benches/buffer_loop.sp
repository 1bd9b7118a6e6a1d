* buffer_loop: loop gain of the buffer's shunt loops, broken where they share the feedback gate
.param vdd=1.8 load_ma=5 load_current={load_ma*1m} vout=1.2 inject=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice

vsupply vin 0 {vdd}
ven en 0 {vdd}
ibias vin ibias 1u
xbuffer in gate vin 0 en ibias drive load ldo_buffer
xpass gate vin drain 0 ldo_pass
vdrain drain 0 {vout}

* tian probe: a voltage run and a current run
vprobe load drive dc 0 ac {1-inject}
iprobe 0 drive dc 0 ac {inject}

* the 1 F capacitor freezes the servo above a few microhertz
gservo 0 servo cur='i(vdrain) - load_current'
rservo servo 0 1e9
cservo servo 0 1
ein in 0 servo 0 1

.control
set num_threads=1
op
let pass_ma=i(vdrain)*1e3
echo "pass_ma = $&pass_ma"
ac dec 40 10 1e10
let tv=-v(drive)/v(load)
alterparam inject=1
reset
ac dec 40 10 1e10
let iload=-i(vprobe)
let idrive=1+i(vprobe)
let ti=idrive/iload
let loop=(ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac loop_ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
meas ac loop_dc_db find loop_db at=10
let loop_pm_deg=180+loop_phase
echo "loop_pm_deg = $&loop_pm_deg"
.endc
.end
