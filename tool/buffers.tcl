package require swelt::corners
package require swelt::ngspice

namespace eval swelt::buffers {
    # lowest r_o,buf first, as in Fig. 4 of the paper
    variable order {dual super follower}
    variable titles {
        follower "source follower"
        super "super source follower"
        dual "dual-loop buffer"
    }
    variable corners {tt ss_cold ff_hot}

    variable floor 0.1
    variable ceiling_drop 0.4
    variable step_limit 0.05
    variable frequency 10
    variable gain_floor 0.5

    # above VIN - 50 mV the pass device is off (VG,max of the headroom stack), and the
    # dual-loop buffer holds its output at the rail through M4 alone
    variable gate_margin 0.05

    # M1 carries two unit currents in every buffer, and the shunt of the super
    # source follower four, like the pull-down of loop 1 in ldo_buffer
    variable m1_units 2
    variable shunt_units 4
    variable shunt_model sky130_fd_pr__nfet_01v8
    variable shunt_length 1
    variable shunt_widths {1 2 4 8 16 32 64}
    variable shunt_share 0.9

    # the level shift of ldo_buffer is its unit current times the resistor
    # chain, so the cell always runs at the 1 uA of its own benches
    variable cell_unit 1e-6
}

interp alias {} swelt::buffers::read_text {} swelt::ngspice::read_text
interp alias {} swelt::buffers::write_text {} swelt::ngspice::write_text

# input voltages from the amplifier floor to its ceiling, evenly, no step above the limit
proc swelt::buffers::inputs {vdd} {
    variable floor
    variable ceiling_drop
    variable step_limit
    set top [expr {$vdd - $ceiling_drop}]
    if {$top <= $floor} {error "VIN of $vdd V leaves no input range"}
    set count [expr {int(ceil(($top - $floor) / $step_limit - 1e-9))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.4f [expr {$floor + ($top - $floor) * $index / $count}]]
    }
    return $values
}

# model and size of a transistor in a cell netlist
proc swelt::buffers::cell_device {path instance} {
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne [string tolower $instance]} continue
        set device [dict create model [lindex $words 5]]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {dict set device $key $value}
        }
        foreach key {w l} {
            if {![dict exists $device $key] || ![string is double -strict [dict get $device $key]]} {
                error "$path: $instance has no numeric $key"
            }
        }
        if {![string match sky130_fd_pr__* [dict get $device model]]} {
            error "$path: $instance is not a kit device"
        }
        return $device
    }
    error "$path: no instance $instance"
}

proc swelt::buffers::device_line {device} {
    return "[dict get $device model] w=[dict get $device w] l=[dict get $device l] nf=1"
}

proc swelt::buffers::short_name {model} {
    return [regsub {^sky130_fd_pr__} $model {}]
}

# repeated unit devices of 2/2, lettered a, b, c and on
proc swelt::buffers::units {prefix drain gate source body count model} {
    set letters abcdefghijklmnopqrstuvwxyz
    if {$count < 1 || $count > [string length $letters]} {error "cannot draw $count units"}
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "$prefix[string index $letters $index] $drain $gate $source $body $model w=2 l=2"
    }
    return [join $lines \n]
}

# narrowest of {width vgs gm/Id} candidates whose gm/Id is within share of the best
proc swelt::buffers::pick_shunt {candidates share} {
    if {[llength $candidates] == 0} {error "no shunt candidates"}
    foreach candidate $candidates {
        if {[llength $candidate] != 3} {error "cannot read shunt candidate '$candidate'"}
        foreach value $candidate {
            if {![string is double -strict $value] || $value != $value} {
                error "shunt candidate '$candidate' holds a value that is not a number"
            }
        }
    }
    set candidates [lsort -real -index 0 $candidates]
    set best [tcl::mathfunc::max {*}[lmap candidate $candidates {lindex $candidate 2}]]
    foreach candidate $candidates {
        if {[lindex $candidate 2] >= $share * $best} {return $candidate}
    }
}

# sizes of the three buffers from the tables at the nominal corner, M1 as {model w l} of the sized pair
proc swelt::buffers::size {m1 current corner vdd} {
    variable m1_units
    variable shunt_units
    variable shunt_model
    variable shunt_length
    variable shunt_widths
    variable shunt_share
    package require swelt::tables

    # M1 is the pair device of ldo_buffer drawn as one finger of its total width.
    # The models give its four fingers of 20/0.5 the VSG of one finger within
    # 1 mV at tt, ss_cold and ff_hot, and nf > 1 is avoided in the kit.
    foreach key {model w l} {
        if {![dict exists $m1 $key]} {error "the input device has no $key"}
    }
    set m1_model [short_name [dict get $m1 model]]
    set unit [expr {$current / $m1_units}]
    set half [expr {$vdd / 2.0}]

    set vsg [swelt::tables::vgs_at $corner $m1_model [dict get $m1 l] [dict get $m1 w] \
        $current $half 0]
    set point [swelt::tables::lookup $corner $m1_model [dict get $m1 l] [dict get $m1 w] \
        $vsg $half 0]

    # shunt: the narrowest width within reach of the best gm/Id of the list
    set shunt_current [expr {$unit * $shunt_units}]
    set candidates {}
    foreach width $shunt_widths {
        set vgs [swelt::tables::vgs_at $corner [short_name $shunt_model] $shunt_length $width \
            $shunt_current $half 0]
        set values [swelt::tables::lookup $corner [short_name $shunt_model] $shunt_length $width \
            $vgs $half 0]
        lappend candidates [list $width $vgs [expr {[dict get $values gm] / [dict get $values id]}]]
    }
    lassign [pick_shunt $candidates $shunt_share] width vgs efficiency

    return [dict create corner $corner unit $unit m1 $m1 m1_units $m1_units \
        m1_vsg $vsg m1_gm [dict get $point gm] m1_gds [dict get $point gds] \
        shunt [dict create model $shunt_model w $width l $shunt_length] \
        shunt_units $shunt_units shunt_vgs $vgs shunt_efficiency $efficiency \
        shunt_candidates $candidates]
}

# subcircuit text of one buffer
proc swelt::buffers::netlist {root kind sizing} {
    set template [read_text [file join $root sweeps buffers $kind.spice]]
    set m1_units [dict get $sizing m1_units]
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    switch -- $kind {
        follower {
            set source [units xmt OUT PB VIN VIN $m1_units $pfet]
            set map [list @SOURCE@ $source @M1@ [device_line [dict get $sizing m1]]]
        }
        super {
            set total [expr {$m1_units + [dict get $sizing shunt_units]}]
            set map [list @SOURCE@ [units xmt OUT PB VIN VIN $total $pfet] \
                @SINK@ [units xm2 X IBIAS VSS VSS $m1_units $nfet] \
                @M1@ [device_line [dict get $sizing m1]] \
                @M3@ [device_line [dict get $sizing shunt]]]
        }
        dual {set map {}}
        default {error "no buffer '$kind'"}
    }
    lappend map @TITLE@ "buffer_$kind, generated by tool/buffers.tcl"
    return [string map $map $template]
}

proc swelt::buffers::m1_current_vector {kind sizing} {
    set model [dict get $sizing m1 model]
    if {$kind eq "dual"} {return "@m.xprobe.xbuffer.xm1.m$model\[id\]"}
    return "@m.xprobe.xm1.m$model\[id\]"
}

# deck of one buffer at one corner
proc swelt::buffers::bench {root kind corner sizing inputs netlist} {
    variable frequency
    variable cell_unit
    set unit [expr {$kind eq "dual" ? $cell_unit : [dict get $sizing unit]}]
    set includes {}
    if {$kind eq "dual"} {lappend includes ".include [file join $root cells ldo_buffer.spice]"}
    lappend includes ".include $netlist"
    set map [list \
        @TITLE@ "buffers: r_o,buf of buffer_$kind at $frequency Hz, corner [dict get $corner name], written by tool/buffers.tcl" \
        @MODELS@ [swelt::ngspice::lib [dict get $corner process]] \
        @TEMP@ [dict get $corner temp] \
        @INCLUDES@ [join $includes \n] \
        @VDD@ [dict get $corner vdd] \
        @UNIT@ $unit \
        @BUFFER@ buffer_$kind \
        @INPUTS@ [join $inputs { }] \
        @M1_CURRENT@ [m1_current_vector $kind $sizing] \
        @FREQUENCY@ $frequency]
    return [string map $map [read_text [file join $root sweeps buffers bench.sp]]]
}

# one dict per input point, in the order of the inputs
proc swelt::buffers::parse {output inputs} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^buffers_point in_v = ($number) out_v = ($number) m1_a = ($number) ro_ohm = ($number) gain = ($number)\\s*\$"
    set points {}
    foreach line [split $output \n] {
        if {![string match buffers_point* $line]} continue
        if {![regexp $pattern $line -> in out m1 ro gain]} {
            error "cannot read '$line'"
        }
        lappend points [dict create in $in out $out m1 $m1 ro $ro gain $gain]
    }
    if {[llength $points] != [llength $inputs]} {
        error "[llength $points] points in the output, [llength $inputs] expected"
    }
    foreach point $points input $inputs {
        if {abs([dict get $point in] - $input) > 1e-6} {
            error "point at [dict get $point in] V where $input V was expected"
        }
        if {[dict get $point ro] <= 0} {
            error "r_o,buf is [dict get $point ro] Ohm at [dict get $point in] V"
        }
    }
    return $points
}

proc swelt::buffers::clipped {gain} {
    variable gain_floor
    return [expr {$gain < $gain_floor}]
}

# points that break dual < super < follower; curves is a dict of name -> r_o list
proc swelt::buffers::violations {inputs curves} {
    variable order
    variable titles
    foreach name $order {
        if {![dict exists $curves $name]} {error "no curve of the [dict get $titles $name]"}
        set values [dict get $curves $name]
        if {[llength $values] != [llength $inputs]} {
            error "the [dict get $titles $name] has [llength $values] points, [llength $inputs] expected"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "the [dict get $titles $name] has a value that is not a number: '$value'"
            }
        }
    }
    set broken {}
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        foreach lower [lrange $order 0 end-1] higher [lrange $order 1 end] {
            set low [lindex [dict get $curves $lower] $index]
            set high [lindex [dict get $curves $higher] $index]
            if {!($low < $high)} {
                lappend broken [list [lindex $inputs $index] $lower $low $higher $high]
            }
        }
    }
    return $broken
}

# indices of the points where every buffer's output lies below VIN - gate_margin
proc swelt::buffers::window {vdd results} {
    variable order
    variable gate_margin
    set kept {}
    set count [llength [dict get $results [lindex $order 0]]]
    for {set index 0} {$index < $count} {incr index} {
        set inside 1
        foreach kind $order {
            set out [dict get [lindex [dict get $results $kind] $index] out]
            if {![string is double -strict $out]} {error "an output of '$out' V is not a number"}
            if {$out > $vdd - $gate_margin} {set inside 0}
        }
        if {$inside} {lappend kept $index}
    }
    return $kept
}

proc swelt::buffers::describe {violation} {
    variable titles
    lassign $violation input lower low higher high
    return [format "%.3f V: %s %.4g Ohm is not below %s %.4g Ohm" $input \
        [dict get $titles $lower] $low [dict get $titles $higher] $high]
}

proc swelt::buffers::table {corner inputs results} {
    variable order
    variable titles
    variable frequency
    set lines [list [format "r_o,buf at %g Hz, %s (%s, %g C, VIN %g V)" $frequency \
        [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]]
    set columns [lreverse $order]
    set header [format %-9s "input (V)"]
    foreach name $columns {append header [format " | %-27s" "[dict get $titles $name] (Ohm)"]}
    lappend lines "$header | order"
    foreach input $inputs index [lsearch -all $inputs *] {
        set row [format %-9.3f $input]
        set curves {}
        foreach name $columns {
            set point [lindex [dict get $results $name] $index]
            set text [format %.4g [dict get $point ro]]
            if {[clipped [dict get $point gain]]} {append text " clipped"}
            append row [format " | %-27s" $text]
            dict set curves $name [list [dict get $point ro]]
        }
        set broken [violations [list $input] $curves]
        append row " | [expr {[llength $broken] == 0 ? {ok} : {broken}}]"
        lappend lines $row
    }
    return [join $lines \n]
}

proc swelt::buffers::data {path corner inputs results} {
    variable order
    set columns [lreverse $order]
    set lines [list "# generated by tool/buffers.tcl, corner [dict get $corner name]" \
        "# input_v r_[join $columns { r_}] clipped_[join $columns { clipped_}]"]
    foreach input $inputs index [lsearch -all $inputs *] {
        set row [list $input]
        foreach name $columns {lappend row [dict get [lindex [dict get $results $name] $index] ro]}
        foreach name $columns {lappend row [clipped [dict get [lindex [dict get $results $name] $index] gain]]}
        lappend lines [join $row { }]
    }
    write_text $path "[join $lines \n]\n"
}

proc swelt::buffers::plot {tool folder corners} {
    if {[auto_execok gnuplot] eq ""} {error "gnuplot is not installed (Debian package gnuplot-nox)"}
    set image [file join $folder ro_buf.png]
    file delete $image
    exec gnuplot -e "folder='$folder'; corners='[join $corners { }]'" \
        [file join $tool plot_buffers.gp] 2>@1
    if {![file exists $image] || [file size $image] == 0} {error "gnuplot wrote no $image"}
    return $image
}

proc swelt::buffers::progress {name ok} {
    puts "  $name [expr {$ok ? {done} : {failed}}]"
    flush stdout
}

proc swelt::buffers::print_sizing {sizing} {
    set m1 [dict get $sizing m1]
    set shunt [dict get $sizing shunt]
    puts "sizing at [dict get $sizing corner], unit current [format %.3g [expr {[dict get $sizing unit] * 1e6}]] uA"
    puts [format "  M1 of all three: %s %g/%g, %g units, VSG %.3f V, gm %.3g uS, gds %.3g uS,\
        follower r_o,buf 1/(gm + gds) %.4g Ohm" \
        [dict get $m1 model] [dict get $m1 w] [dict get $m1 l] [dict get $sizing m1_units] \
        [dict get $sizing m1_vsg] [expr {[dict get $sizing m1_gm] * 1e6}] \
        [expr {[dict get $sizing m1_gds] * 1e6}] \
        [expr {1.0 / ([dict get $sizing m1_gm] + [dict get $sizing m1_gds])}]]
    foreach candidate [dict get $sizing shunt_candidates] {
        lassign $candidate width vgs efficiency
        puts [format "  shunt candidate %g/%g: VGS %.3f V, gm/Id %.1f /V" \
            $width [dict get $shunt l] $vgs $efficiency]
    }
    puts [format "  M3 of the super source follower: %s %g/%g, %g units, VGS %.3f V" \
        [dict get $shunt model] [dict get $shunt w] [dict get $shunt l] \
        [dict get $sizing shunt_units] [dict get $sizing shunt_vgs]]
    puts [format "  dual-loop buffer: cells/ldo_buffer.spice as sized, unit current %.3g uA" \
        [expr {$swelt::buffers::cell_unit * 1e6}]]
}

# table, data file and broken points of one corner
proc swelt::buffers::evaluate {corner inputs outputs folder} {
    variable order
    variable titles
    set name [dict get $corner name]
    set results {}
    foreach kind $order {
        if {[catch {parse [dict get $outputs ${kind}_$name] $inputs} points]} {
            error "${kind}_$name: $points"
        }
        dict set results $kind $points
    }

    puts ""
    puts [table $corner $inputs $results]
    set currents [lmap kind [lreverse $order] {
        set values [lmap point [dict get $results $kind] {dict get $point m1}]
        format "%s %.2f to %.2f uA" [dict get $titles $kind] \
            [expr {[tcl::mathfunc::min {*}$values] * 1e6}] [expr {[tcl::mathfunc::max {*}$values] * 1e6}]
    }]
    puts "M1 current over the sweep: [join $currents {, }]"
    data [file join $folder ro_buf_$name.dat] $corner $inputs $results

    variable gate_margin
    set kept [window [dict get $corner vdd] $results]
    set outside {}
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        if {$index ni $kept} {lappend outside [lindex $inputs $index]}
    }
    if {[llength $outside] > 0} {
        puts "outside the gate window (an output above VIN - $gate_margin V, pass device off), not ordered: [join $outside {, }] V"
    }
    set checked [lmap index $kept {lindex $inputs $index}]
    set curves {}
    foreach kind $order {
        dict set curves $kind [lmap index $kept {dict get [lindex [dict get $results $kind] $index] ro}]
    }
    set broken {}
    foreach violation [violations $checked $curves] {
        set index [lsearch -exact $inputs [lindex $violation 0]]
        set marks [lmap kind [lreverse $order] {
            if {![clipped [dict get [lindex [dict get $results $kind] $index] gain]]} continue
            set kind
        }]
        set text "$name [describe $violation]"
        if {[llength $marks] > 0} {append text " (clipped: [join $marks {, }])"}
        lappend broken $text
    }
    return $broken
}

# the three buffers as tool/swelt size wrote them
proc swelt::buffers::sized {path} {
    set buffers {}
    if {[catch {source $path} message]} {error "$path: $message"}
    foreach key {corner unit m1 m1_units m1_vsg m1_gm m1_gds shunt shunt_units shunt_vgs shunt_candidates} {
        if {![dict exists $buffers $key]} {error "$path has no $key"}
    }
    return $buffers
}

proc swelt::buffers::main {tool root arguments} {
    variable order
    variable corners
    set start [clock milliseconds]
    if {[llength $arguments] > 0} {error "usage: swelt buffers"}
    set specification [swelt::corners::read [file join $root signoff ldo.limits.toml]]
    foreach name $corners {
        if {![dict exists $specification $name]} {error "no corner $name in the specification"}
    }

    set path [file join $root build sizing buffers.tcl]
    if {![file isfile $path]} {error "no sizes of the three buffers in $path, run tool/swelt size"}
    set sizing [sized $path]
    print_sizing $sizing

    # netlists
    set folder [file join $root build buffers]
    set netlists {}
    foreach kind $order {
        set path [file join $folder buffer_$kind.spice]
        write_text $path [netlist $root $kind $sizing]
        dict set netlists $kind $path
    }

    # one run for each buffer and corner
    set jobs {}
    set sweeps {}
    foreach name $corners {
        set corner [dict get $specification $name]
        dict set sweeps $name [inputs [dict get $corner vdd]]
        foreach kind $order {
            lappend jobs [file join $folder ${kind}_$name] ${kind}_$name \
                [bench $root $kind $corner $sizing [dict get $sweeps $name] [dict get $netlists $kind]]
        }
    }
    puts "[expr {[llength $jobs] / 3}] runs, [swelt::ngspice::workers] at a time"
    set outputs [swelt::ngspice::batch $jobs swelt::buffers::progress]

    set broken {}
    foreach name $corners {
        lappend broken {*}[evaluate [dict get $specification $name] [dict get $sweeps $name] $outputs $folder]
    }

    puts ""
    puts "plot [plot $tool $folder $corners]"
    puts [format "wall time %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[llength $broken] > 0} {
        error "the ordering of Fig. 4 is broken [llength $broken] times:\n  [join $broken "\n  "]"
    }
    puts "ordering of Fig. 4 (dual-loop < super source follower < source follower) holds at every point inside the gate window"
}

# run only as the buffers command, so that the tests and tool/swelt size can source this file
if {[info exists ::command] && $::command eq "buffers"} {
    swelt::buffers::main $tool $root $argv
}
