* gate waveform with the deeper dip last
.param vdd=1.8
vgate gate 0 pwl(0 1.8 1u 1.8 2u 0.695 3u 0.7 4u 0.68 5u 0.7 11u 0.7)
vsupply vin 0 {vdd}
rload vin drain 300
vdrain drain load 0
rsink load 0 1
