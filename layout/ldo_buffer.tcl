# device sizes: type, finger width, length, fingers
array set device {
    xm1    {pfet_01v8_lvt 10 0.35 5}
    xmp3   {pfet_01v8 1 2 1}
    xmpx   {pfet_01v8 3 2 1}
    xmpc   {pfet_01v8 2 2 1}
    xmp0   {pfet_01v8 2 2 1}
    xmp1   {pfet_01v8 6 2 1}
    xmpb   {pfet_01v8 1 0.15 1}
    xmpi   {pfet_01v8 1 0.15 1}
    xmpe   {pfet_01v8 4 0.15 1}
    mirror {nfet_01v8 2 2 4}
    xmnc   {nfet_01v8 1 4 1}
    xmni   {nfet_01v8 1 0.15 1}
    xmnb   {nfet_01v8 1 0.15 1}
    xmnx   {nfet_01v8 1 0.15 1}
    shunt  {nfet_01v8_lvt 2 0.5 8}
    xmcg   {nfet_01v8_lvt 2 0.5 2}
    xm4    {nfet_01v8_lvt 2 0.5 2}
}
set cap_width 27
set cap_length 27

# rings: tap net, then each device with its strip nets from left to right and its gate
# mirror draws xmn0, both fingers of xmna and xmnp in one diffusion, and shunt draws xmd,
# the six fingers of xm2 and xm3, so that each mirror keeps one gate pitch and orientation
set top_rings {
    {OUT {{xm1 {OUT A OUT A OUT A} IN}}}
    {VIN {{xmp3 {VIN Y} PB} {xmpx {VIN SHUNT_DRIVE} PB} {xmpc {VIN CG} PB} {xmp0 {VIN PB} PB}
          {xmp1 {VIN OUT} PB} {xmpb {VIN PB} EN} {xmpi {VIN ENB} EN} {xmpe {VIN OUT} EN}}}
}
set bottom_rings {
    {VSS {{mirror {IBIAS VSS A VSS PB} IBIAS} {xmnc {VSS CG} CG} {xmni {VSS ENB} EN}
          {xmnb {VSS IBIAS} ENB} {xmnx {VSS SHUNT_GATE} ENB}}}
    {VSS {{shunt {SHUNT_GATE VSS OUT VSS OUT VSS OUT VSS Y} SHUNT_GATE}
          {xmcg {A SHUNT_DRIVE A} CG} {xm4 {OUT VIN OUT} Y}}}
}
set tracks {IN A OUT Y SHUNT_DRIVE CG PB ENB EN VIN IBIAS SHUNT_GATE VSS}
set ports {IN OUT VIN VSS EN IBIAS SHUNT_DRIVE SHUNT_GATE}
set track_pitch 0.46

# drawing helpers
proc um {value} {format %.3f $value}

proc point {x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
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

# one row of rings beside the channel
# devices align on their far diffusion edge and take gate contacts on that side only, so
# every strip and gate stub can drop straight into the channel; strips of the tap net tie
# the ring where they cross it
proc row {rings side x edge ring_gap} {
    global device geometry drops
    set sign [expr {$side eq "top" ? 1 : -1}]
    set channel_line [expr {$edge - $sign * (0.5 + [widest $rings])}]
    foreach ring $rings {
        lassign $ring tap members
        set ring_left [expr {$x - 0.5}]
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

            # gate bar, with a stub where no diode feeds it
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
        set far_line [expr {$gate_line + $sign * 0.58}]
        ring $tap $ring_left [expr {min($channel_line, $far_line)}] $ring_right \
            [expr {max($channel_line, $far_line)}]
        set x [expr {$ring_right + $ring_gap + 0.5}]
    }
    return [list $channel_line $ring_right]
}

load ldo_buffer
set drops {}

# transistors
# the two n-wells keep nwell.2a apart, which sets the 1.85 um between their ring lines
lassign [row $top_rings top 0 0 1.85] top_channel top_right

# channel tracks from the top row down
set track_y {}
set y [expr {$top_channel - 0.55}]
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y - $track_pitch}]
}

set bottom_edge [expr {$y + $track_pitch - 1.05 - [widest $bottom_rings]}]
row $bottom_rings bottom [expr {$top_right + 0.7}] $bottom_edge 0.6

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

# mim capacitors over the transistors
# no via2 may sit under a mim cap, so the top plates meet on metal4 across a gap between
# the caps, where the Y stack keeps the capm.11 spacing, and VSS reaches each bottom plate
# on its contact strip beside the cap
generate ldo_buffer_cap cap_mim_m3_1 [list w $cap_width l $cap_length]
lassign [extent mimcap] cap_x1 cap_y1 cap_x2 cap_y2
load ldo_buffer
lassign [extent] left bottom right top
set centre_x [expr {($left + $right) / 2.0}]
set cap_y [expr {($bottom + $top - $cap_y1 - $cap_y2) / 2.0}]
set gap 4.0
point [expr {$centre_x + $gap / 2 - $cap_x1}] $cap_y
getcell ldo_buffer_cap child 0 0
point [expr {$centre_x - $gap / 2 + $cap_x1}] $cap_y
getcell ldo_buffer_cap h child 0 0

# Y stack and top plate bridge
set y [dict get $track_y Y]
via via2 $centre_x $y
via via3 $centre_x $y
rect m4 [expr {$centre_x - $gap / 2 - 0.3}] [expr {$y - 1}] \
    [expr {$centre_x + $gap / 2 + 0.3}] [expr {$y + 1}]
dict lappend reach Y $centre_x

# bottom plates to VSS
set plate [expr {$gap / 2 + $cap_x2 - $cap_x1 + 0.45}]
foreach x [list [expr {$centre_x - $plate}] [expr {$centre_x + $plate}]] {
    via via2 $x [dict get $track_y VSS]
    dict lappend reach VSS $x
}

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
