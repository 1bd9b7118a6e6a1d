* buffers_m1_op: gm and gds of the follower's M1 at its sweep point, for tests/buffers.test
@MODELS@
.temp 27
vgate gate 0 @GATE@
isource 0 source @CURRENT@
xm1 0 gate source source @M1@

.control
set num_threads=1
op
echo "m1_point source_v = $&v(source) gm = $&@m.xm1.m@MODEL@[gm] gds = $&@m.xm1.m@MODEL@[gds]"
.endc
.end
