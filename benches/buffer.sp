* buffer: output range, pass turn-off and output impedance of ldo_buffer driving ldo_pass
.param vdd=1.8 load_ma=5 load_current={load_ma*1m} vout=1.2 vin_floor=0.1 ceiling_drop=0.4
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice

vsupply vin 0 {vdd}
ven en 0 {vdd}

* operating point at the load, the input set by a servo
vammeter vin supply1 0
ibias1 vin ibias1 1u
xbuffer1 in1 gate1 supply1 0 en ibias1 fb1 fb1 ldo_buffer
xpass1 gate1 vin drain1 0 ldo_pass
vdrain1 drain1 0 {vout}
iprobe 0 gate1 dc 0 ac 1

* the 1 F capacitor freezes the servo above a few microhertz
gservo 0 servo cur='i(vdrain1) - load_current'
rservo servo 0 1e9
cservo servo 0 1
ein in1 0 servo 0 1

* a copy at the same point for the transfer from input to gate
ibias4 vin ibias4 1u
xbuffer4 in4 gate4 vin 0 en ibias4 fb4 fb4 ldo_buffer
xpass4 gate4 vin drain4 0 ldo_pass
vdrain4 drain4 0 {vout}
ein4 in4x 0 servo 0 1
vstep4 in4 in4x dc 0 ac 1

* input at the amplifier floor
ibias2 vin ibias2 1u
xbuffer2 in2 gate2 vin 0 en ibias2 fb2 fb2 ldo_buffer
xpass2 gate2 vin drain2 0 ldo_pass
vdrain2 drain2 0 {vout}
vin2 in2 0 {vin_floor}

* input at the amplifier ceiling, pass drain at the code 0 output
ibias3 vin ibias3 1u
xbuffer3 in3 gate3 vin 0 en ibias3 fb3 fb3 ldo_buffer
xpass3 gate3 vin drain3 0 ldo_pass
vdrain3 drain3 0 0.8
vin3 in3 0 {vdd - ceiling_drop}

.control
set num_threads=1
op
let pass_ma=i(vdrain1)*1e3
let vg_load_v=v(gate1)
let vin_load_v=v(in1)
let vg_min_v=v(gate2)
let vg_max_v=v(gate3)
let pass_off_ua=i(vdrain3)*1e6
let buffer_ua=i(vammeter)*1e6
echo "pass_ma = $&pass_ma"
echo "vg_load_v = $&vg_load_v"
echo "vin_load_v = $&vin_load_v"
echo "vg_min_v = $&vg_min_v"
echo "vg_max_v = $&vg_max_v"
echo "pass_off_ua = $&pass_off_ua"
echo "buffer_ua = $&buffer_ua"
ac dec 40 1 1e9
let zmag=mag(v(gate1))
meas ac ro_buf_ohm find zmag at=10
meas ac z_1mhz_ohm find zmag at=1e6
let z_corner=ro_buf_ohm/sqrt(2)
meas ac p3_hz when zmag=z_corner fall=1
meas ac zpeak_ohm max zmag
let lag=-180/pi*cph(v(gate4))
meas ac gate_lag_200k_deg find lag at=2e5
meas ac gate_lag_1meg_deg find lag at=1e6
meas ac p3_phase_hz when lag=45 rise=1
.endc
.end
