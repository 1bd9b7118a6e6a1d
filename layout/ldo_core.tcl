# device sizes from the sizing: type, finger width, length, fingers
set core {}
source spec/ldo_core.tcl
set top ldo_core
source layout/lib.tcl

proc size {key fields} {
    global core
    set value [dict get $core $key]
    if {[llength $value] != $fields} {error "spec/ldo_core.tcl: $key must hold $fields values, not '$value'"}
    return $value
}

lassign [size pair 4] pair_kind pair_width pair_length pair_count
lassign [size mirror 4] mirror_kind mirror_width mirror_length mirror_count
lassign [size unit_n 3] unit_n_kind unit_n_width unit_n_length
lassign [size unit_p 3] unit_p_kind unit_p_width unit_p_length
lassign [size cascode_n 3] cascode_n_kind cascode_n_width cascode_n_length
lassign [size cascode_n_bias 3] cascode_bias_kind cascode_bias_width cascode_bias_length
lassign [size cascode_p 3] cascode_p_kind cascode_p_width cascode_p_length
lassign [size cascode_p_bias 3] - cascode_p_bias_width cascode_p_bias_length
lassign [size tail_source 3] tail_source_kind tail_source_width tail_source_length
lassign [size switch 2] switch_width switch_length
lassign [size switch_long 2] long_width long_length

# the patterns below hold these counts
foreach {key count} [list sink_units 6 tail_units 4] {
    if {[dict get $core $key] != $count} {error "the layout draws $count $key, not [dict get $core $key]"}
}
if {$pair_count != 4 || $mirror_count != 4} {error "the layout draws 4 pair and 4 mirror devices a side"}

# Each pair device is two fingers, one in each row; each sink is two fingers in one row.
array set device [list \
    pair      [list $pair_kind [expr {$pair_width / 2.0}] $pair_length 10] \
    mirror    [list $mirror_kind $mirror_width $mirror_length 10] \
    sinks     [list $unit_n_kind [expr {$unit_n_width / 2.0}] $unit_n_length 10] \
    sinks_end [list $unit_n_kind [expr {$unit_n_width / 2.0}] $unit_n_length 8] \
    cascode_p [list $cascode_p_kind $cascode_p_width $cascode_p_length 1] \
    xpcb      [list pfet_01v8 $cascode_p_bias_width $cascode_p_bias_length 1] \
    tail      [list $unit_p_kind $unit_p_width $unit_p_length 5] \
    sources   [list $unit_p_kind $unit_p_width $unit_p_length 2] \
    xpcn      [list $unit_p_kind $unit_p_width $unit_p_length 1] \
    sleep_p   [list pfet_01v8 $long_width $long_length 2] \
    xpex      [list pfet_01v8 $long_width $long_length 1] \
    xpi       [list pfet_01v8 $switch_width $switch_length 1] \
    cascode_n [list $cascode_n_kind [expr {$cascode_n_width / 4.0}] $cascode_n_length 4] \
    xncn      [list $cascode_bias_kind $cascode_bias_width $cascode_bias_length 1] \
    xtg       [list $tail_source_kind [expr {$tail_source_width / 2.0}] $tail_source_length 2] \
    xnd       [list nfet_01v8 [expr {2 * $switch_width}] $switch_length 1] \
    switch_n  [list nfet_01v8 $switch_width $switch_length 1] \
]

# channels from the top down, the mirror beside the common-gate devices to keep EA short:
# rings of the row above and below, and the tracks between,
# those of the upper row's nets first and those of the lower row's last, so that few drops
# of the two rows cross
# The pair is cross-coupled over two rows (A is the VFB side on X1, B the VREF side on X2),
# and the sinks are A B A / B A B / B A B / A B A over four rows, each row with a dummy at
# both ends. The mirror is A B B A in one row.
set pair_a {T VFB VFB VREF VREF VREF VREF VFB VFB T}
set pair_b {T VREF VREF VFB VFB VFB VFB VREF VREF T}
set sink_gates {VSS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS VSS}
set channels [list \
    pair [list \
        [list [list T [list [list pair {T T X1 T X2 T X2 T X1 T T} $pair_a]]]] \
        [list [list T [list [list pair {T T X2 T X1 T X1 T X2 T T} $pair_b]]]] \
        {T X1 VFB VREF X2}] \
    sinks_top [list \
        [list [list VSS [list [list sinks {VSS VSS X1 VSS X2 VSS X1 VSS IBIAS VSS VSS} $sink_gates]]]] \
        [list [list VSS [list [list sinks {VSS VSS X2 VSS X1 VSS X2 VSS PB VSS VSS} $sink_gates]]]] \
        {VSS X1 X2 IBIAS PB}] \
    sinks_bottom [list \
        [list [list VSS [list [list sinks {VSS VSS X2 VSS X1 VSS X2 VSS CP VSS VSS} $sink_gates]]]] \
        [list [list VSS [list [list sinks_end {VSS VSS X1 VSS X2 VSS X1 VSS VSS} {VSS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS VSS}]]]] \
        {VSS X1 X2 IBIAS CP}] \
    mirror [list \
        {{VIN {{cascode_p {EA P2} CP} {cascode_p {P1 N1} CP} {xpcb {Q CP} CP}
               {mirror {VIN VIN P1 VIN P2 VIN P2 VIN P1 VIN VIN} {VIN N1 N1 N1 N1 N1 N1 N1 N1 VIN}}}}} \
        {{VIN {{xpex {EA VIN} EN} {sleep_p {TG VIN PB} EN} {xpi {VIN ENB} EN} {xpcn {VIN CN} PB}
               {sources {PB VIN IBUF} PB} {tail {TG VIN T VIN T VIN} TG}}}} \
        {P1 P2 N1 CP Q - EA - VIN TG T PB IBUF CN EN ENB}] \
    switches [list \
        {{VSS {{cascode_n {EA X2 EA X2 EA} CN} {cascode_n {N1 X1 N1 X1 N1} CN} {xncn {CN VSS} CN}
               {xtg {TS TG TS} IBIAS} {xnd {DIVB VSS} EN} {switch_n {VSS ENB} EN}
               {switch_n {X1 VSS} ENB} {switch_n {X2 VSS} ENB} {switch_n {VSS IBIAS} ENB}}}} \
        {} \
        {- EA - N1 X1 X2 CN VSS TS TG IBIAS DIVB EN ENB VIN Q}] \
]

# resistors: segment length, the nets at both ends, segments
lassign [size tail_resistor 2] - tail_resistor
lassign [size cascode_p_drop 2] - drop_resistor
lassign [size shelf_resistor 3] - shelf_length shelf_segments
lassign [size divider 3] divider_kind divider_length divider_segments
if {$divider_segments != 2} {error "the layout draws the divider as 2 segments a half"}
set tail_chain [list [format %g [expr {$tail_resistor / 2.0}]] TS VSS 2]
set drop_chain [list [format %g [expr {$drop_resistor / 4.0}]] VIN Q 4]
set shelf_chain [list $shelf_length EA SH $shelf_segments]

# The divider halves are folded and interleaved as U L L U between two dummies, rows
# counted from the channel out.
set divider_rows {{VSS VSS} {VSENSE M1} {D1 M1} {VFB M3} {L1 M3} {L1 M4} {DIVB M4} {D1 M2} {VFB M2}
    {VSS VSS}}

# spines on metal3 left of the rows, one for each net that leaves a channel
set spine_nets {VIN VSS EA GATE VSENSE VREF VFB T X1 X2 N1 CN CP PB Q TG IBIAS IBUF EN ENB DIVB SH FB}
set spines {}
set x -1.0
foreach net $spine_nets {
    dict set spines $net $x
    set x [expr {$x - 0.8}]
}
set taps {}
set track_pitch 0.46
set left 1.5

load ldo_core
# The lower row's offset is the first from 2 um in steps of 0.25 um whose drops clear those
# of the upper row, found on a trial cell that is then dropped.
proc clear_offset {top_rings bottom_rings tracks edge} {
    global top left track_pitch drops
    set cell $top
    set top ${cell}_trial
    for {set offset 2.0} {$offset <= 6.0} {set offset [expr {$offset + 0.25}]} {
        load $top
        set drops {}
        lassign [row $top_rings top $left $edge 1.85] line
        set lines [track_lines $tracks [expr {$line - 0.55}] $track_pitch]
        set last [expr {$line - 0.55 - ([llength $tracks] - 1) * $track_pitch}]
        set bottom_edge [expr {$last - 0.55 - [widest $bottom_rings] - 0.5}]
        row $bottom_rings bottom [expr {$left + $offset}] $bottom_edge 1.85
        set clear [expr {![catch {check_drops [drop_spans $lines]}]}]
        load $cell
        cellname delete $top
        if {$clear} break
    }
    set drops {}
    set top $cell
    if {!$clear} {error "no offset of the lower row clears the drops of the upper one"}
    return $offset
}

set drops {}
set edge 0.0
foreach {name rings} $channels {
    lassign $rings top_rings bottom_rings tracks
    if {$bottom_rings ne ""} {
        set offset [clear_offset $top_rings $bottom_rings $tracks $edge]
        puts "channel $name: lower row $offset um right"
    }
    lassign [row $top_rings top $left $edge 1.85] line right
    set lines [track_lines $tracks [expr {$line - 0.55}] $track_pitch]
    set last [expr {$line - 0.55 - ([llength $tracks] - 1) * $track_pitch}]
    if {$bottom_rings ne ""} {
        set bottom_edge [expr {$last - 0.55 - [widest $bottom_rings] - 0.5}]
        lassign [row $bottom_rings bottom [expr {$left + $offset}] $bottom_edge 1.85] - - outer
    } else {
        set line [expr {$last - 0.55}]
        lassign [chain $tail_chain bottom left [expr {$left + 1.5}] $line] - far
        lassign [chain $drop_chain bottom left [expr {$far + 3.0}] $line] - far
        set outer [expr {$line - 4.0}]
        set channel_right [expr {max($right, $far)}]
        set channel_last $last
    }
    draw_tracks $lines [wire_drops $lines] $spines
    set edge [expr {$outer - 5.0}]
}

# buffer right of the last channel, its pins facing the spines under that channel's tracks
gds read build/gds/ldo_buffer.gds
set buffer_pins {}
foreach {pin net} {IN EA OUT GATE VIN VIN VSS VSS EN EN IBIAS IBUF FB_DRIVE FB FB_GATE FB} {
    load ldo_buffer
    box values 0 0 0 0
    findlabel $pin
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    lappend buffer_pins $net $x1 [expr {($y1 + $y2) / 2.0}]
}
select top cell
lassign [lmap v [select bbox] {magic::i2u $v}] buffer_x1 buffer_y1 buffer_x2 buffer_y2
load ldo_core
set buffer_x [expr {$channel_right + 5.0 - $buffer_x1}]
set top_pin [tcl::mathfunc::max {*}[lmap {net x y} $buffer_pins {set y}]]
set buffer_y [expr {$channel_last - 0.8 - $top_pin}]
point $buffer_x $buffer_y
getcell ldo_buffer child 0 0
foreach {net x y} $buffer_pins {
    set x [expr {$buffer_x + $x}]
    set y [expr {$buffer_y + $y}]
    set spine [dict get $spines $net]
    rect m2 [expr {$spine - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    via via2 $spine $y
    dict lappend taps $net $y
}
set edge [expr {min($edge, $buffer_y + $buffer_y1 - 4.0)}]
set buffer_top [expr {$buffer_y + $buffer_y2}]
set buffer_right [expr {$buffer_x + $buffer_x2}]

# shelf above the last channel and the divider below it
generate ldo_core_res_high_po_0p35_l$shelf_length res_high_po_0p35 [list l $shelf_length nx $shelf_segments guard 1]
set shelf_height [expr {2 * [lindex [extent li] 2]}]
load ldo_core
set line [expr {$edge - $shelf_height}]
chain $shelf_chain top left [expr {$left + 1.5}] $line
set tracks {EA SH VSS VSENSE VFB DIVB}
set lines [track_lines $tracks [expr {$line - 0.55}] $track_pitch]
set last [expr {$line - 0.55 - ([llength $tracks] - 1) * $track_pitch}]
set divider_segment [format %g [expr {$divider_length / 2.0}]]
bank $divider_kind $divider_segment $divider_rows {VSENSE VFB DIVB} left [expr {$left + 1.5}] \
    [expr {$last - 0.55}] bottom
draw_tracks $lines [wire_drops $lines] $spines

lassign [extent] block_left block_bottom block_right block_top

# mim capacitors over the rows, in columns of four: CN, then Cc, then the shelf
# Each column joins its top plates and its bottom plates on metal5. Top plates rise to
# metal4 lanes above the rows and bottom plates drop to lanes in a band below the columns,
# and every lane runs left to its spine.
lassign [size cascode_n_cap 4] - cap_width cap_length cn_units
lassign [size cc 4] - - - cc_units
lassign [size shelf_capacitor 4] - - - shelf_units
foreach units [list $cn_units $cc_units $shelf_units] {
    if {$units % 4} {error "$units capacitor units do not fill columns of four"}
}
generate ldo_core_cap_column cap_mim_m3_2 [list w $cap_width l $cap_length nx 1 ny 4]
lassign [extent mimcap2] cap_x1 cap_y1 cap_x2 cap_y2
lassign [extent m5] - - - plate_top
set strip_x [expr {$cap_x2 + 2.4}]
load ldo_core
set columns {}
foreach {units top_net bottom_net} [list $cn_units CN VSS $cc_units VSENSE X2 $shelf_units SH VSS] {
    for {set i 0} {$i < $units / 4} {incr i} {lappend columns [list $top_net $bottom_net]}
}
set column_pitch 35.0
set stubs {}
set column_y [expr {$block_top - 1.0 - $plate_top}]
set lane_pitch 2.0
set top_lanes {CN VSENSE SH}
set band_lanes {X2 VSS VFB VSENSE_LOW GATE EA}
set lane_y {}
set y [expr {$block_top + 4.0}]
foreach net $top_lanes {
    dict set lane_y $net $y
    set y [expr {$y + $lane_pitch}]
}
# the gate lane is 3 um wide, a few ohms in series with the buffer's output
set y [expr {$column_y - $plate_top - 3.0}]
foreach net $band_lanes {
    set wide [expr {$net eq "GATE" ? 0.9 : 0.0}]
    set y [expr {$y - $wide}]
    dict set lane_y $net $y
    set y [expr {$y - $lane_pitch - $wide}]
}
set band_bottom [expr {$y + $lane_pitch - 3.0}]
if {$buffer_top > $band_bottom + 2.0} {error "the buffer reaches [format %.2f [expr {$buffer_top - $band_bottom}]] um into the band of lanes"}
set lane_reach {}
set x [expr {$block_left + 2.0 - $cap_x1 + 16.745 + $cap_x1}]
set x [expr {$block_left + 2.0 + 16.745}]
foreach column $columns {
    lassign $column top_net bottom_net
    point $x $column_y
    getcell ldo_core_cap_column child 0 0
    set top_x [expr {$x + ($cap_x1 + $cap_x2) / 2.0}]
    set y [dict get $lane_y $top_net]
    rect m5 [expr {$top_x - 0.8}] [expr {$column_y + $plate_top - 0.5}] [expr {$top_x + 0.8}] [expr {$y + 0.8}]
    via via4 $top_x $y
    dict lappend lane_reach $top_net $top_x
    set bottom_x [expr {$x + $strip_x}]
    set y [dict get $lane_y $bottom_net]
    rect m5 [expr {$bottom_x - 0.8}] [expr {$y - 0.8}] [expr {$bottom_x + 0.8}] [expr {$column_y - $plate_top + 0.5}]
    via via4 $bottom_x $y
    dict lappend lane_reach $bottom_net $bottom_x
    lappend stubs $top_x $bottom_x
    set x [expr {$x + $column_pitch}]
}

# Co and the divider's capacitor below the band at its left end, both plates rising to it
lassign [size divider_cap 4] - divider_cap_width divider_cap_length divider_cap_units
lassign [size co 4] - co_width co_length co_units
if {$divider_cap_units != 1 || $co_units != 1} {error "the layout draws one unit of the divider's capacitor and of Co"}
set x [expr {$left + 1.0}]
foreach {cell width length top_net bottom_net} [list ldo_core_cap_co $co_width $co_length EA VSS \
        ldo_core_cap_divider $divider_cap_width $divider_cap_length VSENSE_LOW VFB] {
    generate $cell cap_mim_m3_2 [list w $width l $length nx 1 ny 1]
    lassign [extent mimcap2] x1 y1 x2 y2
    lassign [extent m4] m4_x1 - m4_x2 m4_y2
    lassign [extent m5] - - - m5_y2
    load ldo_core
    set y [expr {$band_bottom - $m5_y2}]
    set x [expr {$x - $m4_x1}]

    # both stubs keep the metal5 spacing from the columns' stubs that cross the band
    while 1 {
        set clear 1
        foreach stub $stubs {
            foreach own [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$x + $x2 + 2.4}]] {
                if {abs($stub - $own) < 3.3} {set clear 0}
            }
        }
        if {$clear} break
        set x [expr {$x + 0.5}]
    }
    point $x $y
    getcell $cell child 0 0
    set top_x [expr {$x + ($x1 + $x2) / 2.0}]
    set lane [dict get $lane_y $top_net]
    rect m5 [expr {$top_x - 0.8}] [expr {$y + $m5_y2 - 0.5}] [expr {$top_x + 0.8}] [expr {$lane + 0.8}]
    via via4 $top_x $lane
    dict lappend lane_reach $top_net $top_x
    set bottom_x [expr {$x + $x2 + 2.4}]
    set lane [dict get $lane_y $bottom_net]
    rect m5 [expr {$bottom_x - 0.8}] [expr {$y + $m5_y2 - 0.5}] [expr {$bottom_x + 0.8}] [expr {$lane + 0.8}]
    via via4 $bottom_x $lane
    dict lappend lane_reach $bottom_net $bottom_x
    set x [expr {$x + $m4_x2 + 3.0}]
}

# pass device right of the rows, its gate spine on the GATE lane
gds read build/gds/ldo_pass.gds
set pass_pins {}
foreach pin {G VIN VOUT VSS} {
    load ldo_pass
    box values 0 0 0 0
    findlabel $pin
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    dict set pass_pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
select top cell
lassign [lmap v [select bbox] {magic::i2u $v}] pass_x1 pass_y1 pass_x2 pass_y2
lassign [extent m3] - bus_bottom bus_right
load ldo_core
set pass_x [expr {$block_right + 4.0 - $pass_x1}]
set pass_y [expr {[dict get $lane_y GATE]}]
point $pass_x $pass_y
getcell ldo_pass child 0 0
# the stack sits on the outer half of the gate spine, 0.4 um from the wide VIN bus
set gate_x [expr {$pass_x + [lindex [dict get $pass_pins G] 0] - 0.2}]
set y [dict get $lane_y GATE]
foreach kind {via1 via2 via3} {via $kind $gate_x $y}
dict lappend lane_reach GATE $gate_x
set vin_x [expr {$pass_x + [lindex [dict get $pass_pins VIN] 0]}]
set vout_x [expr {$pass_x + [lindex [dict get $pass_pins VOUT] 0]}]
set vss_x [expr {$pass_x + [lindex [dict get $pass_pins VSS] 0]}]
set pass_top [expr {$pass_y + $pass_y2}]
set pass_bottom [expr {$pass_y + $pass_y1}]

# VIN over the rows to the pass device's VIN bus, VSS under them to its ring
set y [expr {$block_top + 1.5}]
set spine [dict get $spines VIN]
rect m3 [expr {$spine - 0.15}] [expr {$y - 0.5}] [expr {$vin_x + 0.5}] [expr {$y + 0.5}]
rect m3 [expr {$vin_x - 0.5}] [expr {$pass_top - 1.0}] [expr {$vin_x + 0.5}] [expr {$y + 0.5}]
dict lappend taps VIN $y
set y [expr {min($block_bottom, $pass_bottom) - 2.0}]
set edge [expr {$y - 0.5}]
set spine [dict get $spines VSS]
rect m2 [expr {$spine - 0.2}] [expr {$y - 0.5}] [expr {$vss_x + 0.5}] [expr {$y + 0.5}]
rect m1 [expr {$vss_x - 0.15}] $y [expr {$vss_x + 0.15}] [expr {$pass_bottom + 1.0}]
via via1 $vss_x $y
via via2 $spine $y
dict lappend taps VSS $y

# VSENSE beside VOUT at the pass device, a Kelvin pin for the level above
set y [dict get $lane_y VSENSE]
set sense_x [expr {$vout_x}]
rect m4 [expr {$sense_x - 0.6}] [expr {$pass_top - 3.0}] [expr {$sense_x + 0.6}] [expr {$y + 0.6}]
dict lappend lane_reach VSENSE $sense_x

# VIN and VOUT straps from the bottom of the pass device's buses to the cell's edge
set half_strap [expr {($bus_right - 5.0) / 2.0}]
set band_bottom [expr {$pass_y + $bus_bottom + 0.3}]
foreach net {VIN VOUT} {
    set x [expr {$pass_x + [lindex [dict get $pass_pins $net] 0]}]
    rect via3 [expr {$x - $half_strap + 0.2}] $band_bottom [expr {$x + $half_strap - 0.2}] [expr {$band_bottom + 3.5}]
    rect m4 [expr {$x - $half_strap}] $edge [expr {$x + $half_strap}] [expr {$band_bottom + 3.7}]
    dict set strap_ends $net [list [expr {$x - $half_strap}] $edge [expr {$x + $half_strap}] [expr {$edge + 1.0}]]
}

# lanes to their spines
dict set lane_reach VSENSE_LOW [concat [dict get $lane_reach VSENSE_LOW]]
dict for {net xs} $lane_reach {
    set y [dict get $lane_y $net]
    set spine_net [expr {$net eq "VSENSE_LOW" ? "VSENSE" : $net}]
    set x [dict get $spines $spine_net]
    via via3 $x $y
    lappend xs $x
    dict lappend taps $spine_net $y
    set xs [lsort -real $xs]
    set half [expr {$net eq "GATE" ? 1.5 : 0.6}]
    rect m4 [expr {[lindex $xs 0] - 0.6}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.6}] [expr {$y + $half}]
}

# spines
dict for {net ys} $taps {
    set x [dict get $spines $net]
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.25}]
}

# ports
dict for {net end} $strap_ends {
    box values {*}[lmap v $end {format %.3fum $v}]
    label_port $net m4
}
foreach {net x y layer} [list VSS $vss_x [expr {$pass_y + [lindex [dict get $pass_pins VSS] 1]}] m1 \
        VSENSE $sense_x [expr {$pass_top - 2.5}] m4] {
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label_port $net $layer
}
foreach net {VREF EN IBIAS} {
    set x [dict get $spines $net]
    set y [tcl::mathfunc::max {*}[dict get $taps $net]]
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label_port $net m3
}

file mkdir build/gds
gds write build/gds/ldo_core.gds
