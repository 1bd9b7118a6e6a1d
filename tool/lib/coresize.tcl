package provide swelt::coresize 1.0
package require swelt::size
package require swelt::loop
package require swelt::predict
package require swelt::ngspice

namespace eval swelt::coresize {
    variable budgets {current_budget spread spread_samples spread_other gain_margin margin load_fractions cc_counts co_counts tail_counts
        cascode_lengths ff_counts cn_cap_ratio switch_lengths leakage}

    # the grid and span of the width of the n bias diode, in um
    variable bias_grid 0.05
    variable bias_span {0.5 20}
    # the span of the lengths of the resistors of the tail's generator and of the p bias, in whole um
    variable resistor_span {1 4000}

    # the widest input device the pair's search tries, in um
    variable widest_pair 1024
    # the design's choices of the core; the pair is a device, a length and a count, the
    # mirror a device, a width and a length, and the tool gives the rest
    variable keys {unit_n unit_p tail_source tail_resistor pair cascode_n cascode_n_bias cascode_n_cap
        mirror cascode_p cascode_p_drop cascode_p_bias cc co shelf_resistor shelf_capacitor divider
        divider_cap switch switch_long}

    # the sizing's entries, in the order of the sizing file
    variable order {unit_n unit_p sink_units tail_source tail_resistor tail_units pair cascode_n
        cascode_n_bias cascode_n_cap mirror cascode_p cascode_p_drop cascode_p_bias cc co
        shelf_resistor shelf_capacitor divider divider_cap switch switch_long}
}

# the core section of the design's choices, every key present
proc swelt::coresize::choices {regulator} {
    variable budgets
    variable keys
    if {![dict exists $regulator core]} {error "the design's choices have no section core"}
    set core [dict get $regulator core]
    foreach key [concat $budgets $keys] {
        if {![dict exists $core $key]} {error "section core has no $key"}
    }
    foreach key {current_budget spread spread_other gain_margin margin} {
        swelt::size::positive "section core" $key [dict get $core $key]
    }
    if {[llength [dict get $core pair]] != 3} {
        error "section core: pair '[dict get $core pair]' is not a device, a length and a count"
    }
    if {[llength [dict get $core divider_cap]] != 3} {
        error "section core: divider_cap '[dict get $core divider_cap]' is not a device, a width and a length"
    }
    if {[llength [dict get $core mirror]] != 3} {
        error "section core: mirror '[dict get $core mirror]' is not a device, a width and a length"
    }
    foreach key {sink_units tail_units} {
        if {[dict exists $core $key]} {error "section core: $key is the tool's, from tail_counts and the current budget"}
    }
    set samples [dict get $core spread_samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "section core: spread_samples '$samples' is not a count of two or more"
    }
    foreach fraction [dict get $core load_fractions] {
        if {![string is double -strict $fraction] || $fraction < 0 || $fraction > 1} {
            error "section core: load fraction '$fraction' is not between 0 and 1"
        }
    }
    foreach key {cc_counts co_counts tail_counts ff_counts} {
        foreach count [dict get $core $key] {
            if {![string is integer -strict $count] || $count < 1} {error "section core: $key holds '$count', which is not a count"}
        }
    }
    foreach count [dict get $core tail_counts] {
        if {$count % 2} {error "section core: tail count $count is odd, so the sinks cannot take 3/2 of it"}
    }
    foreach length [dict get $core cascode_lengths] {
        if {![string is double -strict $length] || $length <= 0} {error "section core: cascode length '$length' is not a length"}
    }
    foreach key {cascode_n cascode_p} {
        if {[llength [dict get $core $key]] != 2 || ![string is double -strict [lindex [dict get $core $key] 1]]
                || [lindex [dict get $core $key] 1] <= 0} {
            error "section core: $key '[dict get $core $key]' is not a device and a ratio of width to length"
        }
    }
    foreach key {tail_resistor cascode_p_drop} {
        if {[llength [dict get $core $key]] != 1} {
            error "section core: $key '[dict get $core $key]' is not a device alone, because the tool gives its length"
        }
    }
    set bias [dict get $core cascode_n_bias]
    if {[llength $bias] != 2 || ![string is double -strict [lindex $bias 1]] || [lindex $bias 1] <= 0} {
        error "section core: cascode_n_bias '$bias' is not a device and a length, because the tool gives its width"
    }
    if {[llength [dict get $core cascode_n_cap]] != 3} {
        error "section core: cascode_n_cap '[dict get $core cascode_n_cap]' is not a device, a width and a length"
    }
    set width [dict get $core switch_long]
    if {[llength $width] != 1 || ![string is double -strict $width] || $width <= 0} {
        error "section core: switch_long '$width' is not a width alone, because the tool gives its length"
    }
    foreach length [dict get $core switch_lengths] {
        if {![string is double -strict $length] || $length <= 0} {error "section core: switch length '$length' is not a length"}
    }
    foreach key {cn_cap_ratio leakage} {
        swelt::size::positive "section core" $key [dict get $core $key]
    }
    return $core
}

# resistance of a segment of a resistor device at two lengths, at one corner
proc swelt::coresize::divider_deck {corner device} {
    set lines [list "* segments of $device at [dict get $corner name], written by tool/swelt size" \
        [swelt::ngspice::corner_models $corner]]
    foreach {name length} {short 200 long 400} {
        lappend lines "x$name n$name 0 0 sky130_fd_pr__$device l=$length" "v$name n$name 0 0.05"
    }
    lappend lines .control "set num_threads=1" op
    foreach name {short long} {
        lappend lines "let r_$name = 0.05 / abs(i(v$name))" "echo \"r_$name = \$&r_$name\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Segment length of the divider: the whole divider takes the design's resistance at the
# typical corner, in whole micrometres, and the divider's current at each corner follows.
proc swelt::coresize::divider {spec regulator core folder} {
    lassign [dict get $core divider] device halves
    set corners [dict get $spec corners]
    if {![dict exists $corners tt]} {error "the specification has no corner tt for the divider's resistance"}
    set segments [expr {2 * $halves}]
    set target [expr {[dict get $regulator divider resistance] / $segments}]
    set lines [resistor_lines $spec $device [file join $folder divider]]
    lassign [dict get $lines tt] slope offset
    set length [expr {round(($target - $offset) / $slope)}]
    if {$length < 1} {error "a divider of [dict get $regulator divider resistance] Ohm needs no length of $device"}
    set currents {}
    dict for {name line} $lines {
        lassign $line slope offset
        set resistance [expr {$segments * ($offset + $slope * $length)}]
        dict set currents $name [list $resistance [expr {[dict get $spec vout_min] / $resistance}] \
            [expr {[dict get $spec vout_max] / $resistance}]]
    }
    return [dict create length $length segments $segments device $device currents $currents]
}

# A segment of a resistor device as a straight line in its length at every corner, as
# corner -> {Ohm per um, Ohm at no length}, from segments of 200 um and 400 um in ngspice
proc swelt::coresize::resistor_lines {spec device folder} {
    set corners [dict get $spec corners]
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [file join $folder $name] segments_$name [divider_deck $corner $device]
    }
    set outputs [swelt::ngspice::batch $jobs]
    set lines {}
    dict for {name corner} $corners {
        set values [swelt::predict::figures [dict get $outputs segments_$name] {r_short r_long}]
        set slope [expr {([dict get $values r_long] - [dict get $values r_short]) / 200.0}]
        dict set lines $name [list $slope [expr {[dict get $values r_short] - 200 * $slope}]]
    }
    return $lines
}

proc swelt::coresize::resistance {line length} {
    lassign $line slope offset
    return [expr {$offset + $slope * $length}]
}

# the greatest whole number in low..high for which the command prefix holds, where it holds
# up to some number and fails above it; {} when it fails at low
proc swelt::coresize::greatest_holding {low high command} {
    if {![{*}$command $low]} {return {}}
    if {[{*}$command $high]} {return $high}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command $middle]} {set low $middle} else {set high $middle}
    }
    return $low
}

# The resistor of the tail's generator. The generator's source, its gate on the IBIAS
# diode, carries the current that its resistor leaves, and each unit of the tail mirrors
# it; the length in whole um that brings the source's current nearest one unit at tt wins.
# A longer resistor gives less current. The current at each corner follows.
proc swelt::coresize::tail_resistor {spec sizes regulator lines} {
    variable resistor_span
    set unit [dict get $regulator buffer unit]
    set records [swelt::loop::records $sizes]
    set currents {}
    dict for {name corner} [dict get $spec corners] {
        dict set currents $name [list $name $records [swelt::model::diode $name [dict get $records unit_n] $unit] \
            [dict get $corner vdd] [dict get $lines $name]]
    }
    if {![dict exists $currents tt]} {error "the specification has no corner tt for the tail's unit current"}
    lassign $resistor_span shortest longest
    set length [greatest_holding $shortest $longest [list swelt::coresize::generator_above [dict get $currents tt] $unit]]
    if {$length eq ""} {
        error [format "the tail's generator gives %s at tt with %d um of resistor, under the unit of %s" \
            [swelt::size::si [generator_current {*}[dict get $currents tt] $shortest] uA 1e6] $shortest [swelt::size::si $unit uA 1e6]]
    }
    if {$length == $longest} {
        error [format "the tail's generator gives %s at tt with %d um of resistor, over the unit of %s" \
            [swelt::size::si [generator_current {*}[dict get $currents tt] $longest] uA 1e6] $longest [swelt::size::si $unit uA 1e6]]
    }
    # the nearer of the last length above the unit and the first below it
    set above [generator_current {*}[dict get $currents tt] $length]
    set below [generator_current {*}[dict get $currents tt] [expr {$length + 1}]]
    if {$unit - $below < $above - $unit} {incr length}
    set rows {}
    dict for {name point} $currents {
        lappend rows [dict create corner $name current [generator_current {*}$point $length] \
            resistance [resistance [dict get $lines $name] $length]]
    }
    return [dict create length $length rows $rows unit $unit]
}

proc swelt::coresize::generator_current {corner records v_ibias vin line length} {
    return [lindex [swelt::loop::generator $corner $records $v_ibias [resistance $line $length] $vin] 0]
}

proc swelt::coresize::generator_above {point unit length} {
    return [expr {[generator_current {*}$point $length] >= $unit}]
}

# room of the fold sinks and of the mirror above their knee, 2 ID / gm from the tables, at
# one operating point, the lesser side of each, in V
proc swelt::coresize::knee_room {corner op sizes} {
    set records [swelt::loop::records $sizes]
    dict with op {}
    set sinks {}
    foreach v_x [list $v_x1 $v_x2] {
        set point [swelt::model::at $corner [dict get $records sinks] $v_ibias $v_x 0]
        lappend sinks [expr {$v_x - 2 * [dict get $point id] / [dict get $point gm]}]
    }
    set mirror {}
    foreach v_p [list $v_p1 $v_p2] {
        set point [swelt::model::at $corner [dict get $records mirror] [expr {$vin - $v_n1}] [expr {$vin - $v_p}] 0]
        lappend mirror [expr {$vin - $v_p - 2 * [dict get $point id] / [dict get $point gm]}]
    }
    return [dict create sinks [tcl::mathfunc::min {*}$sinks] mirror [tcl::mathfunc::min {*}$mirror]]
}

# the least room of one group over the corners at the full load and the top code, with the
# n bias diode's width and the p bias resistor's length given, as {room corner}, or
# {-Inf corner text} where the amplifier has no operating point
proc swelt::coresize::bias_room {spec sizes buffer pass passives lines group width length} {
    dict set sizes cascode_n_bias [lreplace [dict get $sizes cascode_n_bias] 1 1 $width]
    dict set sizes cascode_p_drop [lreplace [dict get $sizes cascode_p_drop] 1 1 $length]
    set least {}
    dict for {name corner} [dict get $spec corners] {
        set values [swelt::loop::passives [dict get $passives $name] $buffer $sizes]
        dict set values r_drop [resistance [dict get $lines $name] $length]
        if {[catch {
            set op [swelt::loop::operating_point $name [dict get $corner vdd] [dict get $spec load] [dict get $spec code_max] \
                $buffer $pass $sizes $values]
        } message]} {return [list -Inf $name $message]}
        set room [dict get [knee_room $name $op $sizes] $group]
        if {$least eq "" || $room < [lindex $least 0]} {set least [list $room $name]}
    }
    return $least
}

proc swelt::coresize::sinks_hold {spec sizes buffer pass passives lines length step} {
    variable bias_grid
    return [expr {[lindex [bias_room $spec $sizes $buffer $pass $passives $lines sinks [expr {$step * $bias_grid}] $length] 0] >= 0}]
}

proc swelt::coresize::mirror_holds {spec sizes buffer pass passives lines width length} {
    return [expr {[lindex [bias_room $spec $sizes $buffer $pass $passives $lines mirror $width $length] 0] >= 0}]
}

# the least whole number from one up for which the command prefix holds, by doubling and
# then bisection, where it fails below some number and holds from there up to the most;
# {} when it fails up to the most
proc swelt::coresize::least_holding {most command} {
    set high 1
    while {![{*}$command $high]} {
        if {$high >= $most} {return {}}
        set high [expr {min(2 * $high, $most)}]
    }
    if {$high == 1} {return 1}
    set low [expr {$high / 2}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command $middle]} {set high $middle} else {set low $middle}
    }
    return $high
}

# The biases of the common-gate devices. Each puts the device under its common-gate device
# at its knee, 2 ID / gm from the tables: the fold sinks' VDS and the mirror's VSD stay at
# it or above at every corner, at the full load and the top code. The p bias is a resistor
# from VIN above its diode: the least length in whole um wins, so that the output keeps its
# ceiling. The n bias is a diode of the design's device and length that takes one unit, and
# its width sets CN: the widest on the grid wins, so that the fold nodes sit no higher than
# the sinks need and the output keeps its floor. The two meet through the sinks, whose
# current at their knee sets that of the mirror's side, so the resistor is found first with
# the narrowest diode, which keeps the fold nodes off VSS, then the diode with that
# resistor, and so on in turn until neither moves, four passes at most. Where the
# amplifier has no operating point, the bias counts as short.
proc swelt::coresize::biases {spec sizes buffer pass passives lines} {
    variable bias_grid
    variable bias_span
    variable resistor_span
    lassign $resistor_span - longest
    set middle [expr {$longest / 20}]
    lassign $bias_span narrowest widest
    set low [expr {round($narrowest / $bias_grid)}]
    set high [expr {round($widest / $bias_grid)}]
    set width $narrowest
    set found {}
    set settled 0
    for {set passes 1} {$passes <= 4 && !$settled} {incr passes} {
        set length [least_holding $longest [list swelt::coresize::mirror_holds $spec $sizes $buffer $pass $passives $lines $width]]
        if {$length eq ""} {
            # at a middle length, where the resistor itself leaves the tables' range nowhere
            lassign [bias_room $spec $sizes $buffer $pass $passives $lines mirror $width $middle] room where text
            if {$room eq "-Inf"} {
                error [format "with the p bias resistor at %d um the amplifier has no operating point at %s, %g mA and code %s\
                    (%s), so row amplifier_headroom binds" $middle $where [expr {[dict get $spec load] * 1e3}] [dict get $spec code_max] $text]
            }
            error [format "no p bias resistor up to %d um puts the mirror at its knee at every corner: at %d um it lies %.0f mV\
                under it at %s" $longest $middle [expr {-$room * 1e3}] $where]
        }
        set step [greatest_holding $low $high [list swelt::coresize::sinks_hold $spec $sizes $buffer $pass $passives $lines $length]]
        if {$step eq ""} {
            lassign [bias_room $spec $sizes $buffer $pass $passives $lines sinks $narrowest $length] room where text
            error [format "the n bias diode of %g um leaves the fold sinks %s at %s, so no width of the grid biases them" $narrowest \
                [expr {$room eq "-Inf" ? "without an operating point ($text)" : [format "%.0f mV under their knee" [expr {-$room * 1e3}]]}] $where]
        }
        set width [format %g [expr {round($step * $bias_grid * 100) / 100.0}]]
        set settled [expr {[list $width $length] eq $found}]
        set found [list $width $length]
    }
    if {!$settled} {
        error "the biases of the common-gate devices do not settle in four passes: the last gave a diode of $width um and a\
            resistor of $length um"
    }
    set rows {}
    foreach {group w l role} [list sinks $width $length chosen mirror $width $length chosen \
            sinks [format %g [expr {$width + $bias_grid}]] $length "one step wider" mirror $width [expr {$length - 1}] "one um shorter"] {
        lassign [bias_room $spec $sizes $buffer $pass $passives $lines $group $w $l] room where
        lappend rows [dict create group $group width $w length $l room $room corner $where role $role]
    }
    return [dict create width $width length $length rows $rows]
}

# The capacitor on CN: the two common-gate devices' gate capacitance couples the fold nodes
# onto CN, and above the corner of the bias diode only the capacitor holds CN still, so it
# takes the design's ratio of that gate capacitance, greatest over the corners at the full
# load and the top code, in whole units rounded up.
proc swelt::coresize::cn_capacitor {spec core sizes buffer pass passives} {
    set records [swelt::loop::records $sizes]
    set ratio [dict get $core cn_cap_ratio]
    set worst {}
    dict for {name corner} [dict get $spec corners] {
        set values [swelt::loop::passives [dict get $passives $name] $buffer $sizes]
        set op [swelt::loop::operating_point $name [dict get $corner vdd] [dict get $spec load] [dict get $spec code_max] \
            $buffer $pass $sizes $values]
        dict with op {}
        set gate 0.0
        foreach v_x [list $v_x1 $v_x2] v_d [list $v_n1 $v_ea] {
            set point [swelt::model::at $name [dict get $records cascode_n] [expr {$v_cn - $v_x}] [expr {$v_d - $v_x}] $v_x]
            set gate [expr {$gate + [dict get $point cgg]}]
        }
        set count [cn_units $ratio $gate [dict get $values c_cn_each]]
        if {$worst eq "" || $count > [dict get $worst count]} {
            set worst [dict create count $count corner $name gate $gate each [dict get $values c_cn_each]]
        }
    }
    return $worst
}

# whole units of each capacitance that hold the ratio of the gate capacitance, at least one
proc swelt::coresize::cn_units {ratio gate each} {
    foreach {name value} [list ratio $ratio "gate capacitance" $gate "unit capacitance" $each] {
        if {![string is double -strict $value] || !($value > 0)} {error "the capacitor on CN: $name '$value' is not positive"}
    }
    return [expr {max(1, int(ceil($ratio * $gate / $each - 1e-9)))}]
}

# off current of the long switch at each of its lengths at one corner: gate, source and well
# at the highest VIN and the drain at the window's floor, the most that a switch on EA sees
proc swelt::coresize::leakage_deck {corner device width lengths vin drain} {
    set lines [list "* off current of the sleep switches at [dict get $corner name], written by tool/swelt size" \
        [swelt::ngspice::corner_models $corner] ".temp [dict get $corner temp]" "vin vin 0 $vin" "vd d 0 $drain"]
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "x$index d$index vin vin vin sky130_fd_pr__$device w=$width l=$length" "v$index d$index d 0"
    }
    lappend lines .control "set num_threads=1" op
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let i_$i = abs(i(v$i))" "echo \"i_$i = \$&i_$i\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The length of the long switches, which hold EA, the tail's gate and PB at VIN in sleep and
# are open when the amplifier runs: the least length of the list whose off current stays
# within the design's leakage at every corner wins.
proc swelt::coresize::switch_length {spec core regulator folder} {
    set lengths [lsort -real [dict get $core switch_lengths]]
    set width [dict get $core switch_long]
    set drain [dict get $regulator window floor]
    set jobs {}
    dict for {name corner} [dict get $spec corners] {
        lappend jobs [file join $folder switches $name] leakage_$name \
            [leakage_deck $corner pfet_01v8 $width $lengths [dict get $spec vin_max] $drain]
    }
    set outputs [swelt::ngspice::batch $jobs]
    set names {}
    for {set i 1} {$i <= [llength $lengths]} {incr i} {lappend names i_$i}
    set rows {}
    foreach length $lengths {lappend rows [dict create length $length leakage {} corner {}]}
    dict for {name corner} [dict get $spec corners] {
        set values [swelt::predict::figures [dict get $outputs leakage_$name] $names]
        set index 0
        foreach row $rows {
            set current [dict get $values i_[expr {$index + 1}]]
            if {[dict get $row leakage] eq "" || $current > [dict get $row leakage]} {
                lset rows $index [dict create length [dict get $row length] leakage $current corner $name]
            }
            incr index
        }
    }
    return [dict create length [least_within $rows [dict get $core leakage]] rows $rows width $width limit [dict get $core leakage]]
}

# of rows {length leakage corner}, the least length whose leakage is within the limit
proc swelt::coresize::least_within {rows limit} {
    set chosen {}
    foreach row $rows {
        set leakage [dict get $row leakage]
        if {![string is double -strict $leakage] || $leakage != $leakage} {
            error "switch of [dict get $row length] um: leakage '$leakage' is not a number"
        }
        if {$leakage <= $limit && ($chosen eq "" || [dict get $row length] < $chosen)} {set chosen [dict get $row length]}
    }
    if {$chosen eq ""} {
        set least [swelt::size::pick $rows leakage min]
        error [format "no switch length keeps its off current within %s: %g um, the best, leaks %s at %s" \
            [swelt::size::si $limit nA 1e9] [dict get $least length] [swelt::size::si [dict get $least leakage] nA 1e9] \
            [dict get $least corner]]
    }
    return $chosen
}

# VIN current of the amplifier alone with no load: the bias diodes, the tail's generator
# and its mirror, the common-gate biases and both branches of the fold
proc swelt::coresize::amplifier_current {corner op core_sizes unit} {
    dict with op {}
    set records [swelt::loop::records $core_sizes]
    set i_cn [dict get [swelt::model::at $corner [dict get $records unit_p] $v_pb [expr {$vin - $v_cn}] 0] id]
    set i_cp [dict get [swelt::model::at $corner [dict get $records unit_n] $v_ibias $v_cp 0] id]
    return [expr {2 * $unit + $i_source + $i_tail + $i_cn + $i_1 + $i_2 + $i_cp}]
}

# The counts of the amplifier from the architecture's current budget: each fold sink
# carries three times the current of an input device, so the sinks are 3/2 of the tail's
# units and the tail's count is even; the mirror takes one device for each unit of the
# fold's current, sinks less half the tail, which is the tail's count again. The tail
# takes the greatest count whose amplifier current at no load stays within the budget at
# every corner, hot corners included.
proc swelt::coresize::counts {spec core sizes buffer pass passives regulator} {
    set unit [dict get $regulator buffer unit]
    set budget [dict get $core current_budget]
    set rows {}
    set chosen {}
    foreach tail [dict get $core tail_counts] {
        set trial $sizes
        dict set trial tail_units $tail
        dict set trial sink_units [expr {3 * $tail / 2}]
        dict set trial mirror [lreplace [dict get $trial mirror] 3 3 $tail]
        set worst {}
        dict for {name corner} [dict get $spec corners] {
            set values [swelt::loop::passives [dict get $passives $name] $buffer $trial]
            if {[catch {
                set op [swelt::loop::operating_point $name [dict get $corner vdd] 0 [dict get $spec code_min] \
                    $buffer $pass $trial $values]
            } message]} {
                set current Inf
            } else {
                set current [amplifier_current $name $op $trial $unit]
            }
            if {$worst eq "" || $current > [lindex $worst 0]} {set worst [list $current $name]}
        }
        lassign $worst current where
        set fits [expr {$current <= $budget}]
        lappend rows [dict create tail $tail sinks [expr {3 * $tail / 2}] mirror $tail current $current corner $where fits $fits]
        if {$fits && ($chosen eq "" || $tail > $chosen)} {set chosen $tail}
    }
    if {$chosen eq ""} {
        set least [swelt::size::pick [lmap row $rows {expr {[dict get $row current] eq "Inf" ? [continue] : $row}}] current min]
        error [format "no tail count keeps the amplifier within its budget of %s: %d units draw %s at %s, so the current\
            budget of the architecture binds" [swelt::size::si $budget uA 1e6] [dict get $least tail] \
            [swelt::size::si [dict get $least current] uA 1e6] [dict get $least corner]]
    }
    return [dict create tail $chosen sinks [expr {3 * $chosen / 2}] mirror $chosen rows $rows]
}

# The length of the common-gate devices from the load regulation row: the DC gain must hold
# the pass gate's swing from no load to the full load at every corner and end code within
# the row's limit over the design's gain margin (2x in the architecture, section Loop).
# Each cascode keeps its ratio of width to length, so that its VGS and the fold nodes stay
# where the biases put them, and the least length of the list that meets the goal wins.
# When none meets the goal, the least length that meets the row itself is taken and the
# shortfall is reported; when none meets the row, the row binds.
proc swelt::coresize::cascode_length {spec core chosen buffer pass passives esr} {
    set limit [regulation_limit $spec]
    set goal [expr {$limit / [dict get $core gain_margin]}]
    set ends $core
    dict set ends load_fractions {0 1}
    set rows {}
    foreach length [lsort -real [dict get $core cascode_lengths]] {
        set trial $chosen
        dict set trial cascode $length
        set sizes [core_sizes $core $trial]
        if {[catch {ops $spec $ends $sizes $buffer $pass $passives} points]} {
            lappend rows [dict create length $length load_regulation Inf corner - code - gain 0 text $points]
            continue
        }
        set worst [swelt::size::pick [regulation $spec $points $sizes $buffer $pass [dict get $chosen cc] $esr] load_regulation max]
        lappend rows [dict merge $worst [dict create length $length text {}]]
    }
    foreach bound [list $goal $limit] {
        foreach row $rows {
            if {[dict get $row load_regulation] <= $bound} {
                set shortfall [expr {$bound == $goal ? {} : [format "no length meets the design's goal of %s; %g um meets\
                    the row's %s" [swelt::size::si $goal mV 1e3] [dict get $row length] [swelt::size::si $limit mV 1e3]]}]
                return [dict create length [dict get $row length] rows $rows goal $goal limit $limit shortfall $shortfall]
            }
        }
    }
    set best [swelt::size::pick [lmap row $rows {expr {[dict get $row load_regulation] eq "Inf" ? [continue] : $row}}] \
        load_regulation min]
    error [format "no cascode length gives the gain for row load_regulation: %g um, the best, moves VOUT by %s at %s,\
        against %s, so row load_regulation binds" [dict get $best length] [swelt::size::si [dict get $best load_regulation] mV 1e3] \
        [dict get $best corner] [swelt::size::si $limit mV 1e3]]
}

# The part of the core's share of VOUT spread that the pair, the sinks and the mirror may
# take. A sigma of n samples scatters by 1 / sqrt(2 (n - 1)) of itself, so the core's
# spread is held at its share over 1 plus twice that scatter, and the other groups
# (cascodes, divider, buffer and bias, measured with the kit's models) take their part of
# it in root sum of squares. Figures in % of VOUT.
proc swelt::coresize::matched_target {core} {
    set samples [dict get $core spread_samples]
    set scatter [expr {1.0 / sqrt(2.0 * ($samples - 1))}]
    set held [expr {[dict get $core spread] / (1 + 2 * $scatter)}]
    set other [dict get $core spread_other]
    if {$other >= $held} {
        error [format "the other groups' %g%% of VOUT spread take the whole %.3f%% that %d samples leave of the core's\
            %g%%, so row core_spread binds" $other $held $samples [dict get $core spread]]
    }
    return [dict create scatter $scatter held $held other $other target [expr {sqrt($held ** 2 - $other ** 2)}]]
}

# sigma of VOUT of the three matched groups with the pair at a width, in % of VOUT at the
# spread's point (tt, 1 mA, the lowest code), or {} where the amplifier has no operating point
proc swelt::coresize::pair_spread {spec buffer pass sizes values width} {
    dict set sizes pair [lreplace [dict get $sizes pair] 1 1 $width]
    if {[catch {
        set op [swelt::loop::operating_point tt [dict get $spec corners tt vdd] 1e-3 [dict get $spec code_min] \
            $buffer $pass $sizes $values]
    }]} {return {}}
    set spread [spread tt $op $sizes]
    return [expr {[dict get $spread all] / [dict get $spread vout] * 100}]
}

# The width of each input device, in whole um at the design's length and count: the least
# that holds the three matched groups at the target, found by doubling and then bisection.
# The sinks and the mirror reach the input by their gm over the pair's, so their part
# shrinks too as the pair grows.
proc swelt::coresize::pair_width {spec core sizes buffer pass passives target} {
    variable widest_pair
    set values [swelt::loop::passives [dict get $passives tt] $buffer $sizes]
    set high 1
    set trials {}
    while 1 {
        set figure [pair_spread $spec $buffer $pass $sizes $values $high]
        dict set trials $high $figure
        if {$figure ne "" && $figure <= $target} break
        if {$high >= $widest_pair} {
            lassign [dict get $sizes pair] device - length count
            error [format "the pair of %d x %g/%g um of %s leaves the matched groups at %s of VOUT against %.3f%%,\
                so row core_spread binds" $count $widest_pair $length $device \
                [expr {$figure eq "" ? "no operating point" : [format %.3f%% $figure]}] $target]
        }
        set high [expr {2 * $high}]
    }
    set low [expr {$high / 2}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set figure [pair_spread $spec $buffer $pass $sizes $values $middle]
        dict set trials $middle $figure
        if {$figure ne "" && $figure <= $target} {set high $middle} else {set low $middle}
    }
    return [dict create width $high spread [dict get $trials $high] trials $trials]
}

# Line regulation. The mirror's gate follows VIN, and so does the amplifier's output with
# the pass gate, so to first order the amplifier holds its balance as VIN rises. What it
# must still find at its input is the current of two terms, over its gm and beta:
#  - the pass gate moves by gds/gm of the pass device more than VIN, and the output's
#    conductance g_p + g_n takes that extra swing;
#  - the n cascode at EA draws g_n2 for each volt, while that on the mirror's side draws
#    g_n1, which the mirror returns at gm_m2/gm_m1.
# Each term is taken at the lowest and the highest VIN and the two ends are averaged, at
# every corner, at no load and the full load and at both end codes.
proc swelt::coresize::line {spec passives sizes buffer pass count esr} {
    dict set sizes cc [lreplace [dict get $sizes cc] 3 3 $count]
    set low [dict get $spec vin_min]
    set high [dict get $spec vin_max]
    if {$high <= $low} {error "the specification's VIN range of $low V to $high V has no span for line regulation"}
    set rows {}
    dict for {name corner} [dict get $spec corners] {
        set values [swelt::loop::passives [dict get $passives $name] $buffer $sizes]
        foreach load [list 0 [dict get $spec load]] {
            foreach code [list [dict get $spec code_min] [dict get $spec code_max]] {
                set ends {}
                foreach vin [list $low $high] {
                    set op [swelt::loop::operating_point $name $vin $load $code $buffer $pass $sizes $values]
                    set ss [swelt::loop::small_signal $name $op $buffer $pass $sizes $values]
                    lappend ends [line_terms $ss [swelt::loop::figures $ss $esr]]
                }
                set row [dict create corner $name load $load code $code]
                foreach key {pass_term mirror_term line_regulation} {
                    dict set row $key [expr {([dict get [lindex $ends 0] $key] + [dict get [lindex $ends 1] $key]) / 2}]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

# the two terms of line regulation at one operating point, in V of VOUT per V of VIN
proc swelt::coresize::line_terms {ss figures} {
    dict with ss {}
    set g_n1 [swelt::loop::cascode_conductance $gds_c1 $g_x1 $g_c1]
    set g_n2 [swelt::loop::cascode_conductance $gds_c2 $g_x2 $g_c2]
    set gm_ea [dict get $figures gm_ea]
    set beta $swelt::loop::beta
    set pass_term [expr {$gds_pass / $gm_pass * ($g_n2 + $g_p) / $gm_ea / $beta}]
    set mirror_term [expr {($g_n2 - $g_n1 * $gm_m2 / $gm_m1) / $gm_ea / $beta}]
    return [dict create pass_term $pass_term mirror_term $mirror_term line_regulation [expr {abs($pass_term + $mirror_term)}]]
}

proc swelt::coresize::line_limit {spec} {
    return [row_limit $spec line_regulation]
}

# the worst predicted line regulation against the row, in V/V
proc swelt::coresize::check_line {rows limit} {
    set worst [swelt::size::pick $rows line_regulation max]
    if {[dict get $worst line_regulation] > $limit} {
        error [format "the amplifier at %s, %g mA and code %s moves VOUT by %.3g mV/V (%.3g mV/V from the pass device's\
            gds, %.3g mV/V from the cascodes), against %.3g mV/V, so row line_regulation binds" [dict get $worst corner] \
            [expr {[dict get $worst load] * 1e3}] [dict get $worst code] [expr {[dict get $worst line_regulation] * 1e3}] \
            [expr {[dict get $worst pass_term] * 1e3}] [expr {[dict get $worst mirror_term] * 1e3}] [expr {$limit * 1e3}]]
    }
    return $worst
}

# the core in the form of the sizing
proc swelt::coresize::core_sizes {core chosen} {
    variable keys
    variable order
    foreach key {divider cc pair tail cascode divider_cap tail_resistor bias_width drop cn_cap switch_long} {
        if {![dict exists $chosen $key]} {error "core_sizes: no $key among the tool's values"}
    }
    set given {}
    foreach key $keys {dict set given $key [dict get $core $key]}
    dict set given tail_resistor [list [dict get $core tail_resistor] [dict get $chosen tail_resistor]]
    dict set given cascode_p_drop [list [dict get $core cascode_p_drop] [dict get $chosen drop]]
    lassign [dict get $core cascode_n_bias] device length
    dict set given cascode_n_bias [list $device [dict get $chosen bias_width] $length]
    dict set given cascode_n_cap [list {*}[dict get $core cascode_n_cap] [dict get $chosen cn_cap]]
    dict set given switch_long [list [dict get $core switch_long] [dict get $chosen switch_long]]
    foreach key {cascode_n cascode_p} {
        lassign [dict get $core $key] device ratio
        set length [dict get $chosen cascode]
        dict set given $key [list $device [expr {$ratio * $length}] $length]
    }
    set tail [dict get $chosen tail]
    dict set given tail_units $tail
    dict set given sink_units [expr {3 * $tail / 2}]
    dict set given mirror [list {*}[dict get $core mirror] $tail]
    lassign [dict get $core pair] device length count
    dict set given pair [list $device [dict get $chosen pair] $length $count]
    lassign [dict get $core divider] device halves
    dict set given divider [list $device [dict get $chosen divider] $halves]
    dict set given cc [list {*}[dict get $core cc] [dict get $chosen cc]]
    dict set given divider_cap [list {*}[dict get $core divider_cap] [dict get $chosen divider_cap]]
    set co_units [expr {[dict exists $chosen co] ? [dict get $chosen co] : [lindex [lsort -integer [dict get $core co_counts]] 0]}]
    dict set given co [list {*}[dict get $core co] $co_units]
    set sizes {}
    foreach key $order {dict set sizes $key [dict get $given $key]}
    return $sizes
}

# The loop at every corner, load and both end codes, as {corner load code} -> {op values}.
# The operating points do not depend on Cc, so one set serves every count.
proc swelt::coresize::points {spec core core_sizes buffer pass folder} {
    return [ops $spec $core $core_sizes $buffer $pass [passives_at $spec $buffer $core_sizes $folder]]
}

# the passives of the core and the buffer at every corner, measured in ngspice
proc swelt::coresize::passives_at {spec buffer core_sizes folder} {
    set corners [dict get $spec corners]
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [file join $folder loop $name] loop_$name [swelt::loop::passives_deck $corner $buffer $core_sizes]
    }
    set outputs [swelt::ngspice::batch $jobs]
    set passives {}
    dict for {name corner} $corners {
        dict set passives $name [swelt::predict::figures [dict get $outputs loop_$name] [swelt::loop::passive_names]]
    }
    return $passives
}

# the operating points of the loop with passives measured before; the amplifier's devices
# are not among the passives, so a new pair keeps them
proc swelt::coresize::ops {spec core core_sizes buffer pass passives} {
    set full [dict get $spec load]
    set result [dict create passives $passives full $full]
    dict for {name corner} [dict get $spec corners] {
        set values [swelt::loop::passives [dict get $passives $name] $buffer $core_sizes]
        foreach fraction [dict get $core load_fractions] {
            foreach code [list [dict get $spec code_min] [dict get $spec code_max]] {
                set load [expr {$fraction * $full}]
                set op [swelt::loop::operating_point $name [dict get $corner vdd] $load $code $buffer $pass $core_sizes $values]
                dict set result ops [list $name $fraction $code] $op
            }
        }
    }
    return $result
}

# least margin of the loop model over the points, for one Cc count, as {least where loaded loaded_where}
proc swelt::coresize::margins {points core_sizes buffer pass count esr {key cc}} {
    set sizes $core_sizes
    dict set sizes $key [lreplace [dict get $sizes $key] 3 3 $count]
    set least {}
    set loaded {}
    set rows {}
    dict for {point op} [dict get $points ops] {
        lassign $point name fraction code
        set values [swelt::loop::passives [dict get $points passives $name] $buffer $sizes]
        set ss [swelt::loop::small_signal $name $op $buffer $pass $sizes $values]
        set figures [swelt::loop::figures $ss $esr]
        set pm [dict get $figures pm]
        dict set rows $point $figures
        if {$least eq "" || $pm < [lindex $least 0]} {set least [list $pm $point]}
        if {$fraction > 0 && ($loaded eq "" || $pm < [lindex $loaded 0])} {set loaded [list $pm $point]}
    }
    return [dict create least $least loaded $loaded rows $rows]
}

# The Cc count with the greatest least margin of the loop model over the loaded points at
# every corner and end code; a tie goes to the smaller count. The margin at no load, which
# the shelf sets and Cc hardly moves, is checked with the rest against the design's target.
proc swelt::coresize::cc_count {points core_sizes buffer pass core esr limit} {
    set results {}
    foreach count [lsort -integer [dict get $core cc_counts]] {
        dict set results $count [margins $points $core_sizes $buffer $pass $count $esr]
    }
    set best [best_count $results]
    lassign [dict get $results $best least] least where
    if {$least < $limit} {
        error [format "no Cc count keeps the loop model's margin at the %g degrees of row phase_margin: %d, the best,\
            gives %.1f degrees at %s, so row phase_margin binds" $limit $best $least [point_text $where [dict get $points full]]]
    }
    set shortfall {}
    if {$least < [dict get $core margin]} {
        set shortfall [format "the loop model's margin of %.1f degrees at %s with %d units is under the design's %g degrees" \
            $least [point_text $where [dict get $points full]] $best [dict get $core margin]]
    }
    return [dict create count $best results $results shortfall $shortfall full [dict get $points full]]
}

# a point of the loop model {corner fraction code} as the corner, the load in mA and the code
proc swelt::coresize::point_text {point full} {
    lassign $point corner fraction code
    if {![string is double -strict $fraction] || ![string is double -strict $full]} {
        error "point {$point} has no load fraction of a full load of $full"
    }
    return [format "%s, %g mA, code %s" $corner [expr {$fraction * $full * 1e3}] $code]
}

# of {count -> {loaded {margin point}}}, the count of the greatest loaded margin; a tie goes to the smaller count
proc swelt::coresize::best_count {results} {
    if {[dict size $results] == 0} {error "no Cc counts to choose from"}
    set best {}
    foreach count [lsort -integer [dict keys $results]] {
        if {![dict exists $results $count loaded]} {error "Cc count $count has no loaded margin"}
        set margin [lindex [dict get $results $count loaded] 0]
        if {![string is double -strict $margin] || $margin != $margin} {error "Cc count $count: margin '$margin' is not a number"}
        if {$best eq "" || $margin > [lindex [dict get $results $best loaded] 0]} {set best $count}
    }
    return $best
}

# Load regulation from the gain: the pass gate moves by dVG between no load and full load,
# and VOUT moves by dVG over beta times the amplifier's DC gain, the buffer's gain being one.
proc swelt::coresize::regulation {spec points core_sizes buffer pass count esr} {
    set sizes $core_sizes
    dict set sizes cc [lreplace [dict get $sizes cc] 3 3 $count]
    set rows {}
    dict for {point op} [dict get $points ops] {
        lassign $point name fraction code
        if {$fraction != 1} continue
        set light [dict get $points ops [list $name 0 $code]]
        set values [swelt::loop::passives [dict get $points passives $name] $buffer $sizes]
        set figures [swelt::loop::figures [swelt::loop::small_signal $name $op $buffer $pass $sizes $values] $esr]
        set gain [expr {[dict get $figures gm_ea] * [dict get $figures ro_ea]}]
        set swing [expr {abs([dict get $light v_gate] - [dict get $op v_gate])}]
        lappend rows [dict create corner $name code $code swing $swing gain $gain \
            load_regulation [expr {$swing / ($swelt::loop::beta * $gain)}]]
    }
    return $rows
}

# the sizing of the core, after the output stage
proc swelt::coresize::run {spec regulator buffer pass folder} {
    set core [choices $regulator]
    set divider_result [divider $spec $regulator $core $folder]
    lassign [swelt::size::choose $regulator core.divider [dict get $divider_result length]] length divider_override
    set esr [expr {[lindex [swelt::limits::at_values [swelt::limits::read [dict get $spec path]] esr_mohm] 0] * 1e-3}]
    # the passives hold neither the pair, nor the counts, nor the common-gate devices, which
    # are sized next; the tail's count is tried with square input devices and the longest
    # common-gate devices
    # common-gate devices, and the biases and switches are held at lengths that the steps
    # below replace
    variable bias_span
    set chosen [dict create divider $length cc [lindex [dict get $core cc_counts] 0] pair [lindex [dict get $core pair] 1] \
        tail [lindex [dict get $core tail_counts] 0] cascode [lindex [lsort -real [dict get $core cascode_lengths]] end] \
        divider_cap [lindex [lsort -integer [dict get $core ff_counts]] 0] tail_resistor 100 drop 100 \
        bias_width [lindex $bias_span 0] cn_cap 1 switch_long [lindex [lsort -real [dict get $core switch_lengths]] end]]
    set sizes [core_sizes $core $chosen]

    # the tail's generator: one unit at tt
    set lines [dict create]
    foreach key {tail_resistor cascode_p_drop} {
        set device [dict get $core $key]
        if {![dict exists $lines $device]} {
            dict set lines $device [resistor_lines $spec $device [file join $folder segments $device]]
        }
    }
    set generator_result [tail_resistor $spec $sizes $regulator [dict get $lines [dict get $core tail_resistor]]]
    lassign [swelt::size::choose $regulator core.tail_resistor [dict get $generator_result length]] tail_length generator_override
    dict set chosen tail_resistor $tail_length
    set sizes [core_sizes $core $chosen]
    set passives [passives_at $spec $buffer $sizes $folder]

    # the counts from the current budget
    set counts_result [counts $spec $core $sizes $buffer $pass $passives $regulator]
    lassign [swelt::size::choose $regulator core.tail [dict get $counts_result tail]] tail tail_override
    dict set chosen tail $tail
    set sizes [core_sizes $core $chosen]

    # the biases of the common-gate devices at their knees
    set bias_result [biases $spec $sizes $buffer $pass $passives [dict get $lines [dict get $core cascode_p_drop]]]
    lassign [swelt::size::choose $regulator core.cascode_p_drop [dict get $bias_result length]] drop drop_override
    lassign [swelt::size::choose $regulator core.cascode_n_bias [dict get $bias_result width]] bias_width bias_override
    dict set chosen drop $drop
    dict set chosen bias_width $bias_width
    set sizes [core_sizes $core $chosen]
    set passives [passives_at $spec $buffer $sizes $folder]

    # the common-gate devices' length from the gain
    set cascode_result [cascode_length $spec $core $chosen $buffer $pass $passives $esr]
    lassign [swelt::size::choose $regulator core.cascode [dict get $cascode_result length]] cascode cascode_override
    dict set chosen cascode $cascode
    set sizes [core_sizes $core $chosen]

    # the pair from the matched groups' part of the core's share of VOUT spread
    set matched [matched_target $core]
    set pair_result [pair_width $spec $core $sizes $buffer $pass $passives [dict get $matched target]]
    lassign [swelt::size::choose $regulator core.pair [dict get $pair_result width]] pair_width pair_override
    dict set chosen pair $pair_width
    set sizes [core_sizes $core $chosen]

    # the capacitor on CN from the common-gate devices' gate, and the sleep switches' length
    set cn_result [cn_capacitor $spec $core $sizes $buffer $pass $passives]
    lassign [swelt::size::choose $regulator core.cascode_n_cap [dict get $cn_result count]] cn_count cn_override
    dict set chosen cn_cap $cn_count
    set switch_result [switch_length $spec $core $regulator $folder]
    lassign [swelt::size::choose $regulator core.switch_long [dict get $switch_result length]] switch_length switch_override
    dict set chosen switch_long $switch_length
    set sizes [core_sizes $core $chosen]
    set points [ops $spec $core $sizes $buffer $pass $passives]

    check_regulation [regulation $spec $points $sizes $buffer $pass [lindex [dict get $sizes cc] 3] $esr] \
        [regulation_limit $spec]
    # Cc, then Co and the divider's capacitor by the same rule, each with the others in
    # place; the divider's capacitor starts at the middle of its list, and when it ends
    # elsewhere Cc and Co are chosen once more with it
    set margin_row [swelt::limits::row [swelt::limits::read [dict get $spec path]] phase_margin]
    set ff_list [lsort -integer [dict get $core ff_counts]]
    dict set chosen divider_cap [lindex $ff_list [expr {([llength $ff_list] - 1) / 2}]]
    set passes 0
    while 1 {
        incr passes
        set sizes [core_sizes $core $chosen]
        set cc_result [cc_count $points $sizes $buffer $pass $core $esr [dict get $margin_row min]]
        lassign [swelt::size::choose $regulator core.cc [dict get $cc_result count]] count cc_override
        dict set chosen cc $count
        set sizes [core_sizes $core $chosen]

        set co_results {}
        foreach units [lsort -integer [dict get $core co_counts]] {
            dict set co_results $units [margins $points $sizes $buffer $pass $units $esr co]
        }
        set co_count [best_count $co_results]
        lassign [swelt::size::choose $regulator core.co $co_count] co_units co_override
        dict set chosen co $co_units
        set sizes [core_sizes $core $chosen]

        set ff_results {}
        foreach units $ff_list {
            dict set ff_results $units [margins $points $sizes $buffer $pass $units $esr divider_cap]
        }
        set ff_best [best_count $ff_results]
        lassign [swelt::size::choose $regulator core.divider_cap $ff_best] ff_count ff_override
        set again [expr {$ff_count != [dict get $chosen divider_cap] && $passes == 1}]
        dict set chosen divider_cap $ff_count
        set sizes [core_sizes $core $chosen]
        if {!$again} break
    }
    set overrides {}
    foreach override [list $divider_override $generator_override $tail_override $drop_override $bias_override $cascode_override \
            $pair_override $cn_override $switch_override $ff_override $cc_override $co_override] {
        if {$override ne ""} {lappend overrides $override}
    }

    # load regulation against its limit
    set rows [regulation $spec $points $sizes $buffer $pass $count $esr]
    set limit [regulation_limit $spec]
    check_regulation $rows $limit
    set line_rows [line $spec [dict get $points passives] $sizes $buffer $pass $count $esr]
    set line_limit [line_limit $spec]
    check_line $line_rows $line_limit

    # the amplifier's output inside its branch: at the full load and top code it sits lowest,
    # at no load and the lowest code highest
    set headroom {}
    dict for {name corner} [dict get $spec corners] {
        set low [branch $name [dict get $points ops [list $name 1 [dict get $spec code_max]]] $sizes]
        set high [branch $name [dict get $points ops [list $name 0 [dict get $spec code_min]]] $sizes]
        lappend headroom [dict create corner $name floor [dict get $low floor] low [dict get $low ea] \
            above [expr {[dict get $low ea] - [dict get $low floor]}] ceiling [dict get $high ceiling] \
            high [dict get $high ea] below [expr {[dict get $high ceiling] - [dict get $high ea]}]]
    }
    foreach {key what} {above floor below ceiling} {
        set worst [swelt::size::pick $headroom $key min]
        if {[dict get $worst $key] < 0} {
            error [format "the amplifier's output leaves its branch at %s, %.0f mV past the %s, so row amplifier_headroom binds" \
                [dict get $worst corner] [expr {-[dict get $worst $key] * 1e3}] $what]
        }
    }

    # spread of VOUT at tt, 1 mA and the lowest code, against the core's share
    set values [swelt::loop::passives [dict get $points passives tt] $buffer $sizes]
    set op [swelt::loop::operating_point tt [dict get $spec corners tt vdd] 1e-3 [dict get $spec code_min] \
        $buffer $pass $sizes $values]
    set spread [spread tt $op $sizes]
    set share [expr {[dict get $spread all] / [dict get $spread vout] * 100}]
    if {$share > [dict get $matched target]} {
        error [format "the pair, sinks and mirror give a VOUT sigma of %.3f%% at tt and code %s against their part of %.3f%%\
            of the core's %g%%, so row core_spread binds" $share [dict get $spec code_min] [dict get $matched target] \
            [dict get $core spread]]
    }
    return [dict create core $core sizes $sizes divider $divider_result cc $cc_result points $points \
        co [dict create count $co_count results $co_results] \
        regulation $rows regulation_limit $limit overrides $overrides esr $esr spread $spread headroom $headroom \
        matched $matched pair $pair_result line $line_rows line_limit $line_limit counts $counts_result \
        cascode $cascode_result divider_cap [dict create count $ff_best results $ff_results] \
        generator $generator_result biases $bias_result cn $cn_result switches $switch_result]
}

# the max of a row given in mV or mV/V, in V or V/V
proc swelt::coresize::row_limit {spec name} {
    set row [swelt::limits::row [swelt::limits::read [dict get $spec path]] $name]
    if {![dict exists $row max]} {error "the $name row has no max"}
    return [expr {[dict get $row max] * 1e-3}]
}

proc swelt::coresize::regulation_limit {spec} {
    return [row_limit $spec load_regulation]
}

# the topology cannot meet a load regulation below what its gain gives at the worst corner
proc swelt::coresize::check_regulation {rows limit} {
    set worst [swelt::size::pick $rows load_regulation max]
    if {[dict get $worst load_regulation] > $limit} {
        error [format "the amplifier's gain of %.0f at %s moves VOUT by %.3g mV for the %.0f mV swing of the pass gate,\
            against %.3g mV, so row load_regulation binds and the topology cannot meet it" [dict get $worst gain] \
            [dict get $worst corner] [expr {[dict get $worst load_regulation] * 1e3}] [expr {[dict get $worst swing] * 1e3}] \
            [expr {$limit * 1e3}]]
    }
    return $worst
}

# VIN current of the core with no load, from an operating point of the loop: the bias
# branches, the tail, both branches of the mirror, the buffer and the divider
proc swelt::coresize::core_current {corner op core_sizes buffer pass regulator} {
    set unit [dict get $regulator buffer unit]
    set buffer_op [dict get $op buffer_op]
    dict set buffer_op i_cb [dict get [swelt::model::at $corner [dict get [swelt::model::records $buffer $pass] unit_p] \
        [dict get $buffer_op v_pb] [expr {[dict get $op vin] - [dict get $buffer_op v_cg]}] 0] id]
    set buffer_current [swelt::size::buffer_current $buffer_op [dict get $regulator buffer]]
    return [expr {[amplifier_current $corner $op $core_sizes $unit] + $buffer_current + [dict get $op i_divider]}]
}

# runs of the core's comparison: the stability bench at every load at the corner and code of
# the least loaded margin, the poles there at the full load, the regulation bench at the worst
# load regulation and the quiescent bench at the greatest current; or, with a list of corners,
# the stability, regulation and dropout benches once at each
proc swelt::coresize::compare_runs {result root cells benches corners} {
    set spec [dict get $result spec]
    set core [dict get $result core]
    set regulator [dict get $result regulator]
    set full [dict get $spec load]
    set esr [expr {[dict get $core esr] * 1e3}]
    set count [lindex [dict get $core sizes cc] 3]
    set runs {}
    if {[llength $corners] == 0} {
        lassign [dict get $core cc results $count loaded] - point
        lassign $point name - code
        set corner [dict get $spec corners $name]
        foreach fraction [dict get $core core load_fractions] {
            set load [format %g [expr {$fraction * $full * 1e3}]]
            lappend runs [dict create name stability_${name}_$load kind stability point [list $name $fraction $code] \
                deck [swelt::loop::stability_deck $root $corner $load $code [format %g $esr] $cells [file join $benches stability.sp]]]
        }
        set load [format %g [expr {$full * 1e3}]]
        lappend runs [dict create name poles_${name}_$load kind poles point [list $name 1 $code] \
            deck [swelt::loop::poles_deck $root $corner $load $code [format %g $esr] $cells [file join $benches stability.sp]]]
        set worst [swelt::size::pick [dict get $core regulation] load_regulation max]
        set corner [dict get $spec corners [dict get $worst corner]]
        lappend runs [dict create name regulation_[dict get $worst corner] kind regulation point $worst \
            deck [bench $corner regulation $cells $benches [list vdd [dict get $corner vdd] code [dict get $worst code]]]]
        # line regulation at the worst predicted point with no load and with the full load
        foreach load [lsort -unique -real [lmap row [dict get $core line] {dict get $row load}]] {
            set worst [swelt::size::pick [lmap row [dict get $core line] {
                expr {[dict get $row load] == $load ? $row : [continue]}}] line_regulation max]
            set corner [dict get $spec corners [dict get $worst corner]]
            set milliamperes [format %g [expr {$load * 1e3}]]
            lappend runs [dict create name line_[dict get $worst corner]_$milliamperes kind line point $worst \
                deck [bench $corner regulation $cells $benches [list vdd [dict get $corner vdd] \
                    load_ma $milliamperes code [dict get $worst code]]]]
        }
        set headroom [dict get $spec corners ss_cold]
        lappend runs [dict create name headroom_ss_cold kind headroom point [list ss_cold 1 [dict get $spec code_max]] \
            deck [bench $headroom headroom $cells $benches {}]]
        set seeds {}
        for {set seed 1} {$seed <= 20} {incr seed} {lappend seeds $seed}
        lappend runs [dict create name spread_tt kind spread point [list tt 1e-3 [dict get $spec code_min]] \
            deck [samples_deck $root $cells $seeds [dict get $spec code_min]]]
        set currents [currents $result]
        set most [swelt::size::pick $currents current max]
        set corner [dict get $spec corners [dict get $most corner]]
        lappend runs [dict create name core_quiescent_[dict get $most corner] kind quiescent point $most \
            deck [bench $corner core_quiescent $cells $benches [list vdd [dict get $corner vdd] code [dict get $most code]]]]
        return $runs
    }
    foreach name $corners {
        set corner [dict get $spec corners $name]
        set code [dict get $spec code_min]
        set load [format %g [expr {$full * 1e3}]]
        lappend runs [dict create name stability_$name kind stability point [list $name 1 $code] \
            deck [swelt::loop::stability_deck $root $corner $load $code [format %g $esr] $cells [file join $benches stability.sp]]]
        set row [lsearch -inline -index 1 [lmap entry [dict get $core regulation] {list $entry "[dict get $entry corner] [dict get $entry code]"}] "$name $code"]
        lappend runs [dict create name regulation_$name kind regulation point [lindex $row 0] \
            deck [bench $corner regulation $cells $benches [list vdd [dict get $corner vdd] code $code]]]
    }
    return $runs
}

# a generated bench with the corner's models and the given cells
proc swelt::coresize::bench {corner name cells benches parameters} {
    set text [swelt::ngspice::read_text [file join $benches $name.sp] bench]
    if {[regsub -line {^\.lib .*$} $text [string map {\\ \\\\ & \\&} [swelt::ngspice::corner_models $corner]] text] != 1} {
        error "$name.sp must hold exactly one .lib line"
    }
    foreach cell {ldo_buffer ldo_pass ldo_core} {
        regsub -line "^\\.include \\S*$cell\\.spice$" $text ".include [file join $cells $cell.spice]" text
    }
    foreach {key value} $parameters {
        if {[regsub -line "^(\\.param .*\\m$key=)\\S+" $text "\\1$value" text] != 1} {error "$name.sp has no parameter $key"}
    }
    return $text
}

# predicted VIN current of the core with no load at every corner and end code
proc swelt::coresize::currents {result} {
    set core [dict get $result core]
    set rows {}
    foreach code [list [dict get $result spec code_min] [dict get $result spec code_max]] {
        dict for {name corner} [dict get $result spec corners] {
            set op [dict get $core points ops [list $name 0 $code]]
            lappend rows [dict create corner $name code $code current \
                [core_current $name $op [dict get $core sizes] [dict get $result buffer] [dict get $result pass] [dict get $result regulator]]]
        }
    }
    return $rows
}

# one comparison row by ratio
proc swelt::coresize::ratio_row {where figure predicted measured unit scale} {
    lassign [lindex [swelt::predict::compare [list [list $where $figure $predicted $measured]] $swelt::loop::ratio] 0] \
        - - - - ratio verdict
    return [list $where $figure $predicted $measured $ratio $verdict $unit $scale]
}

# rows of {where figure predicted measured comparison verdict unit scale}; margins by difference
proc swelt::coresize::compare_rows {result runs outputs} {
    set core [dict get $result core]
    set count [lindex [dict get $core sizes cc] 3]
    set rows {}
    foreach run $runs {
        set output [dict get $outputs [dict get $run name]]
        set point [dict get $run point]
        switch -- [dict get $run kind] {
            stability {
                lassign $point name fraction code
                set predicted [dict get $core cc results $count rows $point]
                set bench [swelt::loop::bench_figures $output]
                set where [format "%s, %g mA, code %s" $name [expr {$fraction * [dict get $result spec load] * 1e3}] $code]
                lassign [swelt::loop::compare_margin [dict get $predicted pm] [dict get $bench pm_deg] $swelt::loop::degrees] difference verdict
                lappend rows [list $where pm [dict get $predicted pm] [dict get $bench pm_deg] $difference $verdict deg 1]
                lappend rows [ratio_row $where f_u [dict get $predicted f_u] [dict get $bench ugf_hz] kHz 1e-3]
            }
            poles {
                lassign $point name fraction code
                set predicted [dict get $core cc results $count rows $point]
                set poles [swelt::loop::pole_figures $output]
                set where [format "%s, %g mA, code %s" $name [expr {[dict get $result spec load] * 1e3}] $code]
                foreach {figure key unit scale} {p2 p2_hz Hz 1 p3 p3_hz MHz 1e-6} {
                    lappend rows [ratio_row $where $figure [dict get $predicted $figure] [dict get $poles $key] $unit $scale]
                }
                lappend rows [list $where p1 [dict get $predicted p1] - - "not measured" Hz 1]
            }
            regulation {
                set measured [expr {[dict get [swelt::predict::figures $output {load_mv}] load_mv] * 1e-3}]
                set where "[dict get $point corner], code [dict get $point code]"
                lappend rows [ratio_row $where load_regulation [dict get $point load_regulation] $measured mV 1e3]
            }
            line {
                set measured [expr {[dict get [swelt::predict::figures $output {line_mv_per_v}] line_mv_per_v] * 1e-3}]
                set where [format "%s, %g mA, code %s" [dict get $point corner] [expr {[dict get $point load] * 1e3}] [dict get $point code]]
                lappend rows [ratio_row $where line_regulation [dict get $point line_regulation] $measured mV/V 1e3]
            }
            headroom {
                set op [dict get $core points ops $point]
                set window [dict get $result regulator window]
                set measured [swelt::predict::figures $output {ea_margin_mv vg_margin_mv}]
                set where "[lindex $point 0], full load, code [lindex $point 2]"
                foreach {figure predicted key} [list amplifier_headroom [expr {[dict get $op v_ea] - [dict get $window floor]}] ea_margin_mv \
                        gate_headroom [expr {[dict get $op v_gate] - [dict get $window vg_min]}] vg_margin_mv] {
                    set value [expr {[dict get $measured $key] * 1e-3}]
                    if {$predicted <= 0 || $value <= 0} {
                        lappend rows [list $where $figure $predicted $value - "not compared, not positive" mV 1e3]
                        continue
                    }
                    lappend rows [ratio_row $where $figure $predicted $value mV 1e3]
                }
            }
            spread {
                lassign $point name load code
                set values [swelt::loop::passives [dict get $core points passives $name] [dict get $result buffer] [dict get $core sizes]]
                set op [swelt::loop::operating_point $name [dict get $result spec corners $name vdd] $load $code \
                    [dict get $result buffer] [dict get $result pass] [dict get $core sizes] $values]
                set predicted [dict get [spread $name $op [dict get $core sizes]] all]
                set errors [swelt::mismatch::samples $output 20]
                set measured [expr {[swelt::mismatch::sigma $errors] / 100 * [dict get $op v_out]}]
                set where "$name, 1 mA, code $code, 20 samples"
                lappend rows [ratio_row $where vout_sigma $predicted $measured mV 1e3]
            }
            quiescent {
                set measured [expr {[dict get [swelt::predict::figures $output {core_iq_ua}] core_iq_ua] * 1e-6}]
                set where "[dict get $point corner], code [dict get $point code], no load"
                lappend rows [ratio_row $where core_current [dict get $point current] $measured uA 1e6]
            }
        }
    }
    return $rows
}

# Sigma of VOUT from the threshold mismatch of the pair, the fold sinks and the mirror, each
# referred to the input by its gm over that of one side of the pair, at an operating point.
# A side of n devices of one size has a sigma of A_VT / sqrt(W L n), and both sides count.
proc swelt::coresize::spread {corner op core_sizes} {
    package require swelt::mismatch
    set records [swelt::loop::records $core_sizes]
    dict with op {}
    set constants [swelt::mismatch::constants [file join [swelt::mismatch::kit] continuous models_global.spice] \
        [list [lindex [dict get $core_sizes pair] 0] [lindex [dict get $core_sizes unit_n] 0] [lindex [dict get $core_sizes mirror] 0]]]
    set pair [swelt::model::at $corner [dict get $records pair] [expr {$v_t - $v_ref}] [expr {$v_t - $v_x1}] 0]
    set sinks [swelt::model::at $corner [dict get $records sinks] $v_ibias $v_x1 0]
    set mirror [swelt::model::at $corner [dict get $records mirror] [expr {$vin - $v_n1}] [expr {$vin - $v_p1}] 0]
    set gm_ea [dict get $pair gm]
    set groups [list \
        pair $pair [dict get $core_sizes pair] [lindex [dict get $core_sizes pair] 3] \
        sinks $sinks [dict get $core_sizes unit_n] [dict get $core_sizes sink_units] \
        mirror $mirror [dict get $core_sizes mirror] [lindex [dict get $core_sizes mirror] 3]]
    set result {}
    set sum 0.0
    foreach {name point entry count} $groups {
        lassign $entry device width length
        set sigma_vt [expr {[dict get $constants $device] / sqrt($width * $length * $count)}]
        set share [expr {sqrt(2.0) * [dict get $point gm] / $gm_ea * $sigma_vt / $swelt::loop::beta}]
        dict set result $name $share
        set sum [expr {$sum + $share ** 2}]
    }
    dict set result all [expr {sqrt($sum)}]
    dict set result vout $v_out
    return $result
}

# the accuracy bench with the kit's mismatch models, one sample for each seed, as the VOUT errors in %
proc swelt::coresize::samples_deck {root cells seeds code} {
    package require swelt::mismatch
    set path [file join $root benches accuracy.sp]
    set bench [swelt::ngspice::read_text $path bench]
    set includes {}
    foreach cell {ldo_buffer ldo_pass ldo_core} {dict set includes $cell [file join $cells $cell.spice]}
    set header ".lib [file join [swelt::mismatch::kit] sky130.lib.spice] tt_mm"
    return [swelt::mismatch::deck $bench $path $header $includes [dict create code $code] \
        [swelt::mismatch::sample_control [swelt::mismatch::control $bench $path] $seeds]]
}

# Floor and ceiling of the amplifier's output branch from the tables at an operating point:
# the output needs VDSsat (2 ID / gm) of the output-side sinks and of the n cascode above
# VSS, and that of the mirror and the p cascode below VIN.
proc swelt::coresize::branch {corner op core_sizes} {
    set records [swelt::loop::records $core_sizes]
    dict with op {}
    set sink [swelt::model::at $corner [dict get $records sinks] $v_ibias $v_x2 0]
    set cascode [swelt::model::at $corner [dict get $records cascode_n] [expr {$v_cn - $v_x2}] [expr {$v_ea - $v_x2}] $v_x2]
    set mirror [swelt::model::at $corner [dict get $records mirror] [expr {$vin - $v_n1}] [expr {$vin - $v_p2}] 0]
    set cascode_p [swelt::model::at $corner [dict get $records cascode_p] [expr {$v_p2 - $v_cp}] [expr {$v_p2 - $v_ea}] [expr {$vin - $v_p2}]]
    set floor 0.0
    foreach point [list $sink $cascode] {set floor [expr {$floor + 2 * [dict get $point id] / [dict get $point gm]}]}
    set drop 0.0
    foreach point [list $mirror $cascode_p] {set drop [expr {$drop + 2 * [dict get $point id] / [dict get $point gm]}]}
    return [dict create floor $floor ceiling [expr {$vin - $drop}] ea $v_ea]
}
