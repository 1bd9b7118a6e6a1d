* gate impedance with a series trap at 200 kHz below the final roll-off
vdrain1 drain1 0 0
isource1 0 drain1 5m
vin1 in1 0 0.7
iprobe 0 gate1 dc 0 ac 1
rgate1 gate1 0 1234
cgate1 gate1 0 100p
ltrap gate1 trap1 1m
ctrap trap1 trap2 633.3p
rtrap trap2 0 200
vgate2 gate2 0 0.5
vgate3 gate3 0 1.9
vdrain3 drain3 0 0
isource3 0 drain3 1.5u
vsupply supply 0 1
vammeter supply load 0
isink load 0 12u
vstep4 in4 0 dc 0 ac 1
rgate4 in4 gate4 1k
cgate4 gate4 0 0.5n
