# drawing procedures of the three layout scripts
# Each script sets top to the name of its cell before it sources this file.

proc um {value} {format %.3f $value}

proc point {x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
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
        via4 {m4 0.6 0.6 m5 0.8 0.8 via4 0.59 0.59}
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

proc label_port {net layer} {
    label $net c $layer
    port make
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
    global device geometry top
    lassign $device($name) kind width length fingers
    set cell [string map {. p} ${top}_${kind}_w${width}_l${length}_nf${fingers}_$side]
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

# one or two gates in one diffusion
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
    lappend drops [list $first $metal_stub $metal_line {} $channel_line]
    if {$second eq ""} {return $metal_stub}
    lassign [dict get $bars $second] - half - start
    rect li $start [expr {$local_line - $half}] [expr {$local_stub + $half}] \
        [expr {$local_line + $half}]
    via mcon $local_stub $local_line
    lappend drops [list $second $local_stub $local_line {} $channel_line]
    return $local_stub
}

# one row of rings beside a channel
# Devices align on their far diffusion edge and take gate contacts on that side only, so
# every strip and gate stub can drop straight into the channel. Strips of the tap net tie
# the ring where they cross it.
proc row {rings side x edge ring_gap} {
    global device geometry drops top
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
                load $top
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

# one resistor chain beside a channel
# The generator draws the segments side by side in a p-tap ring. Turned a quarter, they run
# along the channel and are joined end to end on metal1 from the channel side outwards, so
# both ends of the chain leave on the side named by end and the ring ties to VSS at the
# other end. It returns the x of its ends' side and of the far side.
proc chain {resistor side end face line} {
    global drops top
    lassign $resistor length first last segments
    if {$segments % 2} {error "a chain of $segments segments would end on its far side"}
    set cell [string map {. p} ${top}_res_high_po_0p35_l$length]
    generate $cell res_high_po_0p35 [list l $length nx $segments guard 1]
    lassign [extent m1] head_x1 - head_x2 head_end
    set ring_half [expr {[lindex [extent li] 2] - 0.085}]
    set half_length [lindex [extent] 3]
    set pitch [expr {($head_x2 - $head_x1 - 0.25) / ($segments - 1)}]

    load $top
    set sign [expr {$side eq "top" ? 1 : -1}]
    set direction [expr {$end eq "left" ? -1 : 1}]
    set centre_x [expr {$face - $direction * $half_length}]
    set centre_y [expr {$line + $sign * $ring_half}]
    point $centre_x $centre_y
    getcell $cell 90 child 0 0
    set first_y [expr {$centre_y - $sign * ($segments - 1) / 2.0 * $pitch}]
    set last_y [expr {$first_y + $sign * ($segments - 1) * $pitch}]

    # links between segments, in the netlist order
    for {set i 0} {$i < $segments - 1} {incr i} {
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
    return [list [expr {$outside + $direction * (0.4 - 0.13)}] [expr {$centre_x - $direction * $half_length}]]
}

# channel tracks from a line downwards, as {net y}, and the drops into them
# A drop runs on metal1 from its device to its track. Where it crosses the ring of its own
# tap net it takes a contact, and that ties the ring.
proc track_lines {nets first pitch} {
    set lines {}
    set y $first
    foreach net $nets {
        if {$net ne "-"} {dict set lines $net $y}
        set y [expr {$y - $pitch}]
    }
    return $lines
}

proc drop_spans {lines} {
    global drops
    set spans {}
    foreach drop $drops {
        lassign $drop net x from tap line
        if {![dict exists $lines $net]} {error "net $net has no track in this channel"}
        set y [dict get $lines $net]
        lappend spans [list $x [expr {min($from, $y) - 0.16}] [expr {max($from, $y) + 0.16}] $net]
    }
    return $spans
}

proc wire_drops {lines} {
    global drops
    check_drops [drop_spans $lines]
    set reach {}
    foreach drop $drops {
        lassign $drop net x from tap line
        set y [dict get $lines $net]
        centred m1 $x [expr {($from + $y) / 2.0}] 0.13 [expr {abs($from - $y) / 2.0 + 0.16}]
        via via1 $x $y
        if {$net eq $tap} {via mcon $x $line}
        dict lappend reach $net $x
    }
    set drops {}
    return $reach
}

# Drops of two nets closer than a drop's width and spacing in x must not share any height,
# or the metal1 of one would run into the other. Distances are compared to 1 pm, below the
# grid, so that rounding decides nothing.
proc check_drops {spans} {
    set spans [lsort -real -index 0 $spans]
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] x low high net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $spans $j] other_x other_low other_high other_net
            if {$other_x - $x > 0.4 - 1e-6} break
            if {$net ne $other_net && $other_low < $high + 0.14 - 1e-6 && $low < $other_high + 0.14 - 1e-6} {
                error [format "drops of %s and %s meet at x %.3f" $net $other_net $x]
            }
        }
    }
}

# metal2 tracks over their reach, each spine net out to its spine
proc draw_tracks {lines reach spines} {
    global taps
    dict for {net y} $lines {
        set xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        if {[dict exists $spines $net]} {
            set x [dict get $spines $net]
            lappend xs $x
            via via2 $x $y
            dict lappend taps $net $y
        }
        if {[llength $xs] < 2} {error "track $net at $y reaches nothing"}
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.2}] \
            [expr {$y + 0.13}]
        set x [expr {[lindex $xs end] + 0.1}]
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        label $net c m2
    }
}

# a bank of resistor segments side by side in a p-tap ring, beside a channel
# The segments are turned a quarter to run along x, and each is named by the nets at its
# left and right heads. Heads of one net in neighbouring segments are joined on metal1 at
# the heads, and heads further apart by a metal2 track outside the ring. A VSS head is a
# dummy's, tied to the ring. Each net in exits takes a track on the side named by end and
# drops from its end into the channel.
proc bank {kind length segments exits end face line side} {
    global drops top
    set count [llength $segments]
    set cell [string map {. p} ${top}_${kind}_l${length}_n$count]
    generate $cell $kind [list l $length nx $count guard 1]
    set head_end [lindex [extent m1] 3]
    lassign [extent li] - - ring_half ring_end
    set ring_half [expr {$ring_half - 0.085}]
    set ring_end [expr {$ring_end - 0.085}]
    set half_length [lindex [extent] 3]
    set pitch [expr {[string map {p .} [lindex [split $kind _] end]] + 0.48}]
    load $top

    # tracks of each side
    set sign [expr {$side eq "top" ? 1 : -1}]
    set direction [expr {$end eq "left" ? -1 : 1}]
    set plans {}
    set widths {}
    foreach which {0 1} out {-1 1} {
        set rows {}
        for {set i 0} {$i < $count} {incr i} {
            dict lappend rows [lindex $segments $i $which] $i
        }
        set plan {}
        set tracks 0
        dict for {net members} $rows {
            set leaves [expr {$out == $direction && $net in $exits}]
            set span [expr {[lindex $members end] - [lindex $members 0] + 1}]
            if {$net eq "VSS"} {
                set mode tie
            } elseif {!$leaves && $span == [llength $members]} {
                set mode link
            } else {
                set mode [list track $tracks $leaves]
                incr tracks
            }
            lappend plan $net $members $mode
        }
        lappend plans $out $plan
        dict set widths $out $tracks
    }
    set widest [dict get $widths $direction]
    set centre_x [expr {$face - $direction * ($ring_end + 0.6 * ($widest + 1))}]
    set centre_y [expr {$line + $sign * $ring_half}]
    point $centre_x $centre_y
    getcell $cell 90 child 0 0
    set first_y [expr {$centre_y - $sign * ($count - 1) / 2.0 * $pitch}]

    # heads, links and tracks
    foreach {out plan} $plans {
        set head_x [expr {$centre_x + $out * $head_end}]
        set ring_x [expr {$centre_x + $out * $ring_end}]
        foreach {net members mode} $plan {
            set ys [lmap i $members {expr {$first_y + $sign * $i * $pitch}}]
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            switch [lindex $mode 0] {
                tie {
                    foreach y $ys {
                        rect m1 [expr {$head_x - $out * 0.5}] [expr {$y - 0.13}] \
                            [expr {$ring_x + $out * 0.145}] [expr {$y + 0.13}]
                        via mcon $ring_x $y
                    }
                }
                link {
                    if {[llength $ys] > 1} {
                        rect m1 [expr {$head_x - $out * 0.5}] [expr {$low - 0.125}] $head_x [expr {$high + 0.125}]
                    }
                }
                track {
                    lassign $mode - index leaves
                    set x [expr {$ring_x + $out * 0.6 * ($index + 1)}]
                    foreach y $ys {
                        rect m1 [expr {$head_x - $out * 0.5}] [expr {$y - 0.13}] [expr {$x + $out * 0.13}] \
                            [expr {$y + 0.13}]
                        via via1 $x $y
                    }
                    if {$leaves} {
                        set end_y [expr {$line - $sign * 0.3}]
                        set low [expr {min($low, $end_y)}]
                        set high [expr {max($high, $end_y)}]
                        via via1 $x $end_y
                        lappend drops [list $net $x $end_y {} {}]
                    }
                    rect m2 [expr {$x - 0.13}] [expr {$low - 0.13}] [expr {$x + 0.13}] [expr {$high + 0.13}]
                }
            }
        }
    }
    set tie [expr {$centre_x - $direction * ($head_end - 1.0)}]
    lappend drops [list VSS $tie $line VSS $line]
    return [expr {$centre_x - $direction * ($ring_end + 0.6 * ([dict get $widths [expr {-$direction}]] + 1))}]
}
