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
set level_shift [list $shift_length OUT FB_DRIVE]
set zero [list $zero_length Y Z]

# Y takes the top track with a free one below it, because every femtofarad on that
# high-impedance node costs phase margin in the second loop
set tracks {Y - VIN IN FB_GATE A S OUT FB_DRIVE D CG PB ENB EN IBIAS Z VSS}
set ports {IN OUT VIN VSS EN IBIAS FB_DRIVE FB_GATE}
set track_pitch 0.46

# drawing helpers
proc um {value} {format %.3f $value}

proc point {x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc via {kind x y} {
    set layers [dict get {
        mcon {li 0.085 0.085 m1 0.13 0.145 mcon 0.085 0.085}
        via1 {m1 0.13 0.16 m2 0.16 0.13 via1 0.13 0.13}
        via2 {m2 0.185 0.14 m3 0.25 0.25 via2 0.14 0.14}
        via3 {m3 0.25 0.25 m4 0.165 0.165 via3 0.16 0.16}
    } $kind]
    foreach {layer half_width half_height} $layers {
        centred $layer $x $y $half_width $half_height
    }
}

proc extent {{layers ""}} {
    if {$layers eq ""} {
        select top cell
    } else {
        box values -1000um -1000um 1000um 1000um
        select clear
        select area $layers
    }
    set values [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $values
}

# generated cells
proc generate {cell kind parameters} {
    load $cell
    box values 0 0 0 0
    set generator sky130::sky130_fd_pr__$kind
    ${generator}_draw [${generator}_check [dict merge [${generator}_defaults] $parameters]]
}

# magic's load reads a dotted name as a shared library, so cell names carry p for the point
proc fet_cell {name side} {
    global device geometry
    lassign $device($name) kind width length fingers
    set cell [string map {. p} ldo_buffer_${kind}_w${width}_l${length}_nf${fingers}_$side]
    if {![info exists geometry($cell)]} {
        generate $cell $kind [list w $width l $length nf $fingers guard 0 \
            topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
        set contacts [extent pc]
        set geometry($cell) [list {*}[extent ndiff,pdiff] \
            [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2.0}]]
    }
    return $cell
}

proc ring {tap left bottom right top} {
    set layers [expr {$tap eq "VSS" ? {psd psc psub} : {nsd nsc nwell}}]
    set parameters [dict merge $sky130::ruleset [list plus_diff_type [lindex $layers 0] \
        plus_contact_type [lindex $layers 1] sub_type [lindex $layers 2]]]
    point [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]
    sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] $parameters
}

proc widest {rings} {
    global device
    set width 0
    foreach ring $rings {
        foreach member [lindex $ring 1] {
            set width [expr {max($width, [lindex $device([lindex $member 0]) 1])}]
        }
    }
    return $width
}

proc gate_groups {members} {
    set groups {}
    set previous ""
    foreach member $members {
        if {[lindex $member 2] ne $previous} {lappend groups {}}
        lset groups end [concat [lindex $groups end] [list $member]]
        set previous [lindex $member 2]
    }
    return $groups
}

# two gates in one diffusion
# The first gate's fingers rise on metal1 to a bar beyond the second's, and the second
# gate's bar is local interconnect nearer the contacts, clear of the first gate's contact
# heads. Each bar ends in a stub beside the device. A finger whose gate is the net on both
# its sides is an end dummy and is tied to the end strip.
proc split_gate {strips gates gate_line far_edge sign channel_line} {
    global drops
    set pitch [expr {[lindex $strips 1 1] - [lindex $strips 0 1]}]
    set metal_line [expr {$gate_line + $sign * 0.7}]
    set local_line [expr {$gate_line + $sign * 0.36}]
    set metal_stub [expr {[lindex $strips end 1] + 0.45}]
    set local_stub [expr {$metal_stub + 0.6}]
    set bars {}
    for {set k 0} {$k < [llength $gates]} {incr k} {
        set net [lindex $gates $k]
        lassign [lrange $strips $k [expr {$k + 1}]] left right
        set centre [expr {[lindex $left 1] + $pitch / 2.0}]
        if {$net eq [lindex $left 0] && $net eq [lindex $right 0]} {
            set tie [lindex [expr {$k == 0 ? $left : $right}] 1]
            rect m1 $tie [expr {$gate_line - 0.115}] $centre [expr {$gate_line + 0.115}]
            rect m1 [expr {$tie - 0.115}] $far_edge [expr {$tie + 0.115}] \
                [expr {$gate_line + $sign * 0.115}]
            continue
        }
        if {[dict size $bars] == 0} {
            dict set bars $net [list m1 0.115 $metal_line [expr {$centre - 0.115}]]
        } elseif {![dict exists $bars $net]} {
            dict set bars $net [list li 0.085 $local_line [expr {$centre - 0.085}]]
        }
        lassign [dict get $bars $net] layer half bar_line
        rect $layer [expr {$centre - $half}] $gate_line [expr {$centre + $half}] $bar_line
    }
    lassign [dict keys $bars] first second
    lassign [dict get $bars $first] - half - start
    rect m1 $start [expr {$metal_line - $half}] [expr {$metal_stub + 0.13}] \
        [expr {$metal_line + $half}]
    lassign [dict get $bars $second] - half - start
    rect li $start [expr {$local_line - $half}] [expr {$local_stub + $half}] \
        [expr {$local_line + $half}]
    via mcon $local_stub $local_line
    lappend drops [list $first $metal_stub $metal_line {} $channel_line]
    lappend drops [list $second $local_stub $local_line {} $channel_line]
    return $local_stub
}

# one row of rings beside the channel
# Devices align on their far diffusion edge and take gate contacts on that side only, so
# every strip and gate stub can drop straight into the channel. Strips of the tap net tie
# the ring where they cross it.
proc row {rings side x edge ring_gap} {
    global device geometry drops
    set sign [expr {$side eq "top" ? 1 : -1}]
    set channel_line [expr {$edge - $sign * (0.5 + [widest $rings])}]
    set outer $channel_line
    foreach ring $rings {
        lassign $ring tap members
        set ring_left [expr {$x - 0.5}]
        set far_offset 0.58
        foreach group [gate_groups $members] {

            # devices and diode ties
            set strips {}
            foreach member $group {
                lassign $member name nets gate
                set cell [fet_cell $name $side]
                lassign $geometry($cell) x1 y1 x2 y2 gate_offset
                set origin_x [expr {$x - $x1}]
                set origin_y [expr {$edge - ($side eq "top" ? $y2 : $y1)}]
                load ldo_buffer
                point $origin_x $origin_y
                getcell $cell child 0 0
                set gate_line [expr {$origin_y + $gate_offset}]
                set diff_edge [expr {$origin_y + ($side eq "top" ? $y1 : $y2)}]
                set fingers [lindex $device($name) 3]
                set pitch [expr {($x2 - $x1 - 0.29) / $fingers}]
                for {set k 0} {$k <= $fingers} {incr k} {
                    set net [lindex $nets $k]
                    set strip [expr {$x + 0.145 + $k * $pitch}]
                    lappend strips [list $net $strip]
                    lappend drops [list $net $strip $diff_edge $tap $channel_line]
                    if {$net eq $gate} {
                        centred m1 $strip [expr {($gate_line + $diff_edge) / 2.0}] 0.115 \
                            [expr {abs($gate_line - $diff_edge) / 2.0 + 0.115}]
                    }
                }
                set right [expr {$x + $x2 - $x1}]
                set x [expr {$right + 0.6}]
            }

            # split gate, or gate bar with a stub where no diode feeds it
            if {[llength $gate] > 1} {
                set stub [split_gate $strips $gate $gate_line $edge $sign $channel_line]
                set right [expr {$stub + 0.13}]
                set x [expr {$stub + 0.6}]
                set far_offset 1.28
                continue
            }
            set bar_end [lindex $strips end 1]
            if {[lsearch -index 0 $strips $gate] < 0} {
                set stub [expr {$bar_end + 0.45}]
                set bar_end [expr {$stub + 0.13}]
                lappend drops [list $gate $stub $gate_line {} $channel_line]
                set right $bar_end
                set x [expr {$stub + 0.6}]
            }
            rect m1 [expr {[lindex $strips 0 1] - 0.115}] [expr {$gate_line - 0.115}] \
                $bar_end [expr {$gate_line + 0.115}]
        }

        set ring_right [expr {$right + 0.5}]
        set far_line [expr {$gate_line + $sign * $far_offset}]
        ring $tap $ring_left [expr {min($channel_line, $far_line)}] $ring_right \
            [expr {max($channel_line, $far_line)}]
        set outer [expr {$sign > 0 ? max($outer, $far_line) : min($outer, $far_line)}]
        set x [expr {$ring_right + $ring_gap + 0.5}]
    }
    return [list $channel_line $ring_right $outer]
}

# one resistor chain beside the channel
# The generator draws the segments side by side in a p-tap ring. Turned a quarter, they run
# along the channel and are joined end to end on metal1 from the channel side outwards, so
# both ends of the chain leave on the side named by end and the ring ties to VSS at the
# other end.
proc chain {resistor side end face line} {
    global drops resistor_segments
    lassign $resistor length first last
    set cell ldo_buffer_res_high_po_0p35_l$length
    generate $cell res_high_po_0p35 [list l $length nx $resistor_segments guard 1]
    lassign [extent m1] head_x1 - head_x2 head_end
    set ring_half [expr {[lindex [extent li] 2] - 0.085}]
    set half_length [lindex [extent] 3]
    set pitch [expr {($head_x2 - $head_x1 - 0.25) / ($resistor_segments - 1)}]

    load ldo_buffer
    set sign [expr {$side eq "top" ? 1 : -1}]
    set direction [expr {$end eq "left" ? -1 : 1}]
    set centre_x [expr {$face - $direction * $half_length}]
    set centre_y [expr {$line + $sign * $ring_half}]
    point $centre_x $centre_y
    getcell $cell 90 child 0 0
    set first_y [expr {$centre_y - $sign * ($resistor_segments - 1) / 2.0 * $pitch}]
    set last_y [expr {$first_y + $sign * ($resistor_segments - 1) * $pitch}]

    # links between segments, in the netlist order
    for {set i 0} {$i < $resistor_segments - 1} {incr i} {
        set y [expr {$first_y + $sign * $i * $pitch}]
        set toward [expr {$i % 2 ? $direction : -$direction}]
        set link [expr {$centre_x + $toward * $head_end}]
        rect m1 $link [expr {$y - $sign * 0.125}] [expr {$link - $toward * 0.5}] \
            [expr {$y + $sign * ($pitch + 0.125)}]
    }

    # chain ends, the last one outermost, and ring tie
    set outside [expr {$centre_x + $direction * $head_end}]
    foreach net [list $first $last] y [list $first_y $last_y] step {0.4 0.9} {
        set x [expr {$outside + $direction * $step}]
        rect m1 [expr {$outside - $direction * 0.5}] [expr {$y - 0.13}] \
            [expr {$x + $direction * 0.13}] [expr {$y + 0.13}]
        lappend drops [list $net $x $y {} {}]
    }
    set tie [expr {$centre_x - $direction * ($head_end - 1.0)}]
    lappend drops [list VSS $tie $line VSS $line]
    return [expr {$outside + $direction * (0.4 - 0.13)}]
}

load ldo_buffer
set drops {}

# transistors and the level shift chain above the channel
# the n-wells keep nwell.2a apart, which sets the 1.85 um between ring lines
lassign [row $top_rings top 0 0 1.85] top_channel top_right
set chain_end [chain $level_shift top left [expr {$top_right + 1.5}] $top_channel]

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
set reach {}
foreach drop $drops {
    lassign $drop net x from tap line
    set y [dict get $track_y $net]
    centred m1 $x [expr {($from + $y) / 2.0}] 0.13 [expr {abs($from - $y) / 2.0 + 0.16}]
    via via1 $x $y
    if {$net eq $tap} {via mcon $x $line}
    dict lappend reach $net $x
}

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
