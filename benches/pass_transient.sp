* pass_transient: buffer enabled into the pass gate, the pass device driving a resistive load
.param vdd=1.8 vin_buffer=0.5 rload=240
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo_buffer.spice
.include ../cells/ldo_pass.spice

vsupply vin 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
ibias vin ibias 1u
vbuffer in 0 {vin_buffer}
xbuffer in gate vin 0 en ibias fb fb ldo_buffer
xpass gate vin drain 0 ldo_pass
vdrain drain load 0
rload load 0 {rload}

.control
set num_threads=1
tran 5n 11u
meas tran gate_final_v find v(gate) at=11u
meas tran gate_min_v min v(gate) from=1u to=11u
let ring=(gate_final_v-gate_min_v)*1e3
echo "gate_undershoot_mv = $&ring"
meas tran peak_current_a max i(vdrain) from=1u to=11u
let peak=peak_current_a*1e3
echo "pass_peak_ma = $&peak"
let gate_error=abs(v(gate)-gate_final_v)
meas tran gate_band_s when gate_error=0.01 cross=last
let settle=(gate_band_s-1u)*1e6
echo "gate_settle_us = $&settle"
.endc
.end
