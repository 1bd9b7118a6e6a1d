* two-pole reference loop of tian_loop.cir at the nodes of the stability bench
.param inject=0
rsource vout 0 200k
csource vout 0 1p
rload sense 0 50k
cload sense 0 2p
vprobe sense vout dc 0 ac {1-inject}
iprobe 0 vout dc 0 ac {inject}
ecopy copy 0 sense 0 1
rpole copy inner 1k
cpole inner 0 10p
gloop vout 0 inner 0 1m
vgate xcore.gate 0 1
vea xcore.ea 0 0.5
