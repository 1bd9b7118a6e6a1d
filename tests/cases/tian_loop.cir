* two-pole reference loop with unequal impedances on both sides of the break
.param inject=0
rsource drive 0 200k
csource drive 0 1p
rload load 0 50k
cload load 0 2p
vprobe load drive dc 0 ac {1-inject}
iprobe 0 drive dc 0 ac {inject}
ecopy copy 0 load 0 1
rpole copy inner 1k
cpole inner 0 10p
gloop drive 0 inner 0 1m
vdrain drain 0 0
rdrain drain 0 1k
