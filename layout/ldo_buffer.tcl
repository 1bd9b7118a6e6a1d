# device sizes: type, finger width, length, fingers
array set device {
    pair      {pfet_01v8_lvt 5 0.5 10}
    tail      {pfet_01v8 2 2 7}
    sources   {pfet_01v8 2 2 2}
    xmpe      {pfet_01v8 4 0.15 1}
    xmpb      {pfet_01v8 1 0.15 1}
    xmpy      {pfet_01v8 1 0.15 1}
    xmpi      {pfet_01v8 1 0.15 1}
    xm4       {pfet_01v8 5 0.5 2}
    mirror    {nfet_01v8 2 2 6}
    xmnr      {nfet_01v8 2 2 1}
    xmnc      {nfet_01v8 2 1 1}
    fold      {nfet_01v8_lvt 2 2 4}
    shunt     {nfet_01v8 1 1 5}
    xmnb      {nfet_01v8 1 0.15 1}
    xmnx      {nfet_01v8 1 0.15 1}
    xmni      {nfet_01v8 1 0.15 1}
}
set feedback_cap 20
set bypass_cap 27

# rings: tap net, then each device with its strip nets from left to right and its gate
# The pair runs xm1 xm1b xm1b xm1 xm1 xm1b xm1b xm1 on shared source strips between two
# dummies tied to A, so it lists a gate for each finger. Fold holds both xmcg and both xm3
# and sits in the top row beside the other devices on Y. Tail holds xmp0, the four xmpt and
# both xmpx, sources holds xmpc and xmp3, mirror holds xmn0, the four xmna and xmnp, and
# shunt holds xmd and the four xm2. xm4 is two fingers of 5 um.
set top_rings {
    {VSS {{fold {A D A Y A} CG} {xmnc {CG VSS} CG}}}
    {VIN {{xm4 {OUT VIN OUT} Y} {xmpy {Y VIN} EN} {xmpb {VIN PB} EN} {xmpi {VIN ENB} EN}
          {xmpe {VIN OUT} EN} {sources {Y VIN CG} PB} {tail {PB VIN D VIN S VIN S VIN} PB}}}
    {S {{pair {A A S VSS S A S VSS S A A} {A IN FB_GATE FB_GATE IN IN FB_GATE FB_GATE IN A}}}}
}
set bottom_rings {
    {VSS {{mirror {IBIAS VSS A VSS A VSS PB} IBIAS} {xmnr {VSS FB_DRIVE} IBIAS}
          {shunt {D VSS OUT VSS OUT VSS} D} {xmnb {VSS IBIAS} ENB} {xmnx {VSS D} ENB}
          {xmni {VSS ENB} EN}}}
}

# resistor chains from the sizing: segment length, the net at the start of the first segment
# and at the end of the last
set buffer {}
source spec/ldo_buffer.tcl
lassign [dict get $buffer shift] - shift_length resistor_segments
lassign [dict get $buffer zero] - zero_length zero_segments
if {$zero_segments != $resistor_segments} {error "both chains must have $resistor_segments segments"}
set level_shift [list $shift_length OUT FB_DRIVE $resistor_segments]
set zero [list $zero_length Y Z $resistor_segments]

# Y takes the top track with a free one below it, because every femtofarad on that
# high-impedance node costs phase margin in the second loop
set tracks {Y - VIN IN FB_GATE A S OUT FB_DRIVE D CG PB ENB EN IBIAS Z VSS}
set ports {IN OUT VIN VSS EN IBIAS FB_DRIVE FB_GATE}
set track_pitch 0.46

set top ldo_buffer
source layout/lib.tcl

load ldo_buffer
set drops {}

# transistors and the level shift chain above the channel
# the n-wells keep nwell.2a apart, which sets the 1.85 um between ring lines
lassign [row $top_rings top 0 0 1.85] top_channel top_right
lassign [chain $level_shift top left [expr {$top_right + 1.5}] $top_channel] chain_end

# channel tracks from the top row down
set track_y {}
set y [expr {$top_channel - 0.55}]
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y - $track_pitch}]
}
set tracks [lsearch -all -inline -not -exact $tracks -]

# transistors below the channel, clear of the chain's ends
set bottom_edge [expr {$y + $track_pitch - 1.05 - [widest $bottom_rings]}]
lassign [row $bottom_rings bottom [expr {$chain_end + 0.6}] $bottom_edge 0.6] - - bottom_outer

# zero chain below them, its ends out left of the top row's drops to keep Y short
chain $zero bottom left -1.0 [expr {$bottom_outer - 0.9}]

# drops into the channel
load ldo_buffer
set reach [wire_drops $track_y]

# mim capacitors over the transistors and resistors, centred as a group
# No via2 may sit under a mim cap, so each bottom plate takes its via2 on the contact strip
# beside the cap. The bypass top plates meet on metal4 across a gap where the Z stack keeps
# the capm.11 spacing. The OUT stack of the feedback cap sits in a 3 um gap before the next
# strip, because unrelated metal3 must keep 1.2 um from a bottom plate (capm.2b).
generate ldo_buffer_bypass_cap cap_mim_m3_1 [list w $bypass_cap l $bypass_cap]
lassign [extent mimcap] cap_x1 cap_y1 cap_x2 cap_y2
set plate_strip [expr {[lindex [extent m3] 2] - $cap_x2}]
generate ldo_buffer_feedback_cap cap_mim_m3_1 [list w $feedback_cap l $feedback_cap]
lassign [extent mimcap] feedback_x1 feedback_y1 feedback_x2 feedback_y2
lassign [extent m3] feedback_plate_x1 - feedback_plate_x2 -
load ldo_buffer
lassign [extent] left bottom right top
set gap 4.0
set stack_gap 3.0
set feedback_width [expr {$feedback_plate_x2 - $feedback_plate_x1}]
# the centre is snapped to 10 nm so that the caps and the bridge between them share a grid
set centre_x [expr {round(($left + $right + $stack_gap + $feedback_width) * 50) / 100.0}]
set cap_y [expr {($bottom + $top - $cap_y1 - $cap_y2) / 2.0}]
point [expr {$centre_x + $gap / 2 - $cap_x1}] $cap_y
getcell ldo_buffer_bypass_cap child 0 0
point [expr {$centre_x - $gap / 2 + $cap_x1}] $cap_y
getcell ldo_buffer_bypass_cap h child 0 0
set bypass_left [expr {$centre_x - $gap / 2 - ($cap_x2 - $cap_x1) - $plate_strip}]
set feedback_right [expr {$bypass_left - $stack_gap - ($feedback_x1 - $feedback_plate_x1)}]
set feedback_y [expr {($bottom + $top - $feedback_y1 - $feedback_y2) / 2.0}]
point [expr {$feedback_right + $feedback_x1}] $feedback_y
getcell ldo_buffer_feedback_cap h child 0 0

# Z stack and bypass top plate bridge
set y [dict get $track_y Z]
via via2 $centre_x $y
via via3 $centre_x $y
rect m4 [expr {$centre_x - $gap / 2 - 0.3}] [expr {$y - 1}] \
    [expr {$centre_x + $gap / 2 + 0.3}] [expr {$y + 1}]
dict lappend reach Z $centre_x

# OUT stack and feedback top plate
set x [expr {$bypass_left - $stack_gap / 2}]
set y [dict get $track_y OUT]
via via2 $x $y
via via3 $x $y
rect m4 [expr {$feedback_right - 0.5}] [expr {$y - 1}] [expr {$x + 0.165}] [expr {$y + 1}]
dict lappend reach OUT $x

# bottom plates to VIN and FB_DRIVE
set plate [expr {$gap / 2 + $cap_x2 - $cap_x1 + 0.45}]
foreach x [list [expr {$centre_x - $plate}] [expr {$centre_x + $plate}]] {
    via via2 $x [dict get $track_y VIN]
    dict lappend reach VIN $x
}
set x [expr {$feedback_right - ($feedback_x2 - $feedback_x1) - 0.45}]
via via2 $x [dict get $track_y FB_DRIVE]
dict lappend reach FB_DRIVE $x

# track metal and ports
set left [lindex [extent] 0]
foreach net $tracks {
    set xs [lsort -real [dict get $reach $net]]
    set start [expr {$net in $ports ? $left : [lindex $xs 0] - 0.2}]
    set y [dict get $track_y $net]
    rect m2 $start [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
}
foreach net $ports {
    set y [dict get $track_y $net]
    rect m2 $left [expr {$y - 0.13}] [expr {$left + 0.5}] [expr {$y + 0.13}]
    label $net c met2
    port make
}

file mkdir build/gds
gds write build/gds/ldo_buffer.gds
quit -noprompt
