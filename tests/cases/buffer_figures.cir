* known figures for the buffer bench's measurements
vdrain1 drain1 0 0
isource 0 drain1 5m
iprobe 0 gate1 dc 0 ac 1
rgate1 gate1 0 1234
cgate1 gate1 0 100p
vgate2 gate2 0 0.5
vgate3 gate3 0 1.9
