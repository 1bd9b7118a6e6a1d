package provide swelt::size 1.0
package require swelt::limits
package require swelt::tables
package require swelt::equations
package require swelt::model
package require swelt::ngspice
package require swelt::predict

namespace eval swelt::size {
    variable pi [expr {acos(-1)}]

    # keys that spec/regulator.tcl must hold, by section
    variable sections {
        window {floor ceiling_drop vg_min vg_max_margin design_margin}
        loop {unity_min unity_max p3_ratio}
        output {capacitance inductance}
        wake {ramp spare}
        divider {beta resistance leakage_share}
        pass {device table finger_width per_instance columns drive_spare dropout_margin table_margin}
        buffer {current_budget unit unit_n unit_p cascode_bias pair tail_units
            fold_units cascode loop1_units loop1_diode pulldown_counts loop2_units pullup shift
            shift_cap zero zero_cap switch_small switch_out}
        core {}
        overrides {}
    }

    # sizes an override may replace, with the file they belong to
    variable overridable {
        pass {fingers length}
        buffer {pulldown shift}
        core {divider tail cascode pair divider_cap cc co tail_resistor cascode_n_bias cascode_p_drop cascode_n_cap
            switch_long}
    }
}

# numbers of a section that must be positive
proc swelt::size::positive {where args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "$where: $name must be a number greater than zero, not '$value'"
        }
    }
}

# the design's choices, checked section by section
proc swelt::size::regulator {path} {
    variable sections
    variable overridable
    if {![file isfile $path]} {error "no design choices $path"}
    set regulator {}
    if {[catch {source $path} message]} {error "$path: $message"}
    if {[catch {dict size $regulator}] || [dict size $regulator] == 0} {
        error "$path does not set the dict regulator"
    }
    dict for {section keys} $sections {
        if {![dict exists $regulator $section]} {error "$path has no section $section"}
        set values [dict get $regulator $section]
        if {[catch {dict size $values}]} {error "$path: section $section is not a list of keys and values"}
        foreach key $keys {
            if {![dict exists $values $key]} {error "$path: section $section has no $key"}
        }
    }
    foreach section {window loop output wake divider} {
        dict for {key value} [dict get $regulator $section] {
            positive "$path: $section" $key $value
        }
    }
    set pass [dict get $regulator pass]
    foreach key {finger_width per_instance columns drive_spare dropout_margin table_margin} {
        positive "$path: pass" $key [dict get $pass $key]
    }
    foreach key {per_instance columns} {
        if {![string is integer -strict [dict get $pass $key]]} {error "$path: pass $key must be a count"}
    }
    set buffer [dict get $regulator buffer]
    foreach key {current_budget unit} {
        positive "$path: buffer" $key [dict get $buffer $key]
    }
    foreach key {tail_units fold_units loop1_units loop2_units} {
        set count [dict get $buffer $key]
        if {![string is integer -strict $count] || $count < 1} {error "$path: buffer $key must be a count"}
    }
    foreach count [dict get $buffer pulldown_counts] {
        if {![string is integer -strict $count] || $count < 1} {
            error "$path: buffer pulldown_counts holds '$count', which is not a count"
        }
    }
    dict for {key entry} [dict get $regulator overrides] {
        if {[llength $entry] != 2 || [llength [lindex $entry 1]] < 3} {
            error "$path: the override of $key must hold a value and a reason of three words or more"
        }
        lassign [split $key .] file name
        if {![dict exists $overridable $file] || $name ni [dict get $overridable $file]} {
            error "$path: $key is not a size the tool chooses"
        }
    }
    return $regulator
}

# the specification as the sizing needs it, every figure from the limits file
proc swelt::size::specification {path} {
    set limits [swelt::limits::read $path]
    set corners [dict get $limits corners]
    set spec [dict create path $path corners $corners]

    # supply
    set supplies [swelt::limits::at_values $limits vdd]
    dict for {name corner} $corners {lappend supplies [dict get $corner vdd]}
    dict set spec vin_min [tcl::mathfunc::min {*}$supplies]
    dict set spec vin_max [tcl::mathfunc::max {*}$supplies]

    # load
    set loads [swelt::limits::at_values $limits load_ma]
    if {[llength $loads] == 0} {error "$path: no row names a load (load_ma)"}
    foreach load $loads {
        if {$load < 0} {error "$path: a load of $load mA is negative"}
    }
    set full [tcl::mathfunc::max {*}$loads]
    if {$full <= 0} {error "$path: the full load is $full mA, and it must be greater than zero"}
    dict set spec load [expr {$full * 1e-3}]

    # output voltage of a code
    set base {}
    foreach row [swelt::limits::rows_of $limits codes.vout_error_pct] {
        if {[regexp {\(([0-9.]+) V \+ code x ([0-9.]+) mV\)} [dict get $row about] -> base step]} break
    }
    if {$base eq ""} {error "$path: no row gives VOUT of a code as (BASE V + code x STEP mV)"}
    set codes [swelt::limits::at_values $limits code]
    if {[llength $codes] == 0} {error "$path: no row names a code"}
    dict set spec vout_base $base
    dict set spec vout_step [expr {$step * 1e-3}]
    dict set spec code_min [tcl::mathfunc::min {*}$codes]
    dict set spec code_max [tcl::mathfunc::max {*}$codes]
    dict set spec vout_min [vout $spec [dict get $spec code_min]]
    dict set spec vout_max [vout $spec [dict get $spec code_max]]

    # dropout
    set rows [swelt::limits::rows_of $limits dropout.dropout_mv]
    if {[llength $rows] != 1 || ![dict exists [lindex $rows 0] max]} {
        error "$path: exactly one dropout row with a max must be given"
    }
    dict set spec dropout [expr {[dict get [lindex $rows 0] max] * 1e-3}]
    set needed [expr {[dict get $spec vout_max] + [dict get $spec dropout]}]
    if {$needed > [dict get $spec vin_min] + 1e-9} {
        error [format "%s: VOUT of %.3f V at code %s and the dropout limit of %.0f mV need VIN of %.3f V,\
            above the lowest VIN of %.3f V" $path [dict get $spec vout_max] [dict get $spec code_max] \
            [expr {[dict get $spec dropout] * 1e3}] $needed [dict get $spec vin_min]]
    }

    # wake with the greatest load
    set wake {}
    foreach row [swelt::limits::rows_of $limits wake.settle_us] {
        set at [dict get $row at]
        foreach key {code load_ma} {
            if {![dict exists $at $key] || [llength [dict get $at $key]] != 1} {
                error "$path: wake row [dict get $row name] needs one $key"
            }
        }
        set load [dict get $at load_ma]
        if {$wake eq "" || $load > [dict get $wake load]} {
            set wake [dict create row [dict get $row name] code [dict get $at code] load $load \
                time [expr {[dict get $row max] * 1e-6}]]
        }
    }
    if {$wake eq ""} {error "$path: no wake row"}
    dict set wake load [expr {[dict get $wake load] * 1e-3}]
    dict set wake vout [vout $spec [dict get $wake code]]
    dict set spec wake $wake
    return $spec
}

proc swelt::size::vout {spec code} {
    return [expr {[dict get $spec vout_base] + $code * [dict get $spec vout_step]}]
}

# conditions of the pass device, from the specification and the design's margins
proc swelt::size::pass_conditions {spec regulator} {
    set window [dict get $regulator window]
    set pass [dict get $regulator pass]
    set wake [dict get $spec wake]
    set ramp [dict get $regulator wake ramp]
    if {$ramp >= [dict get $wake time]} {
        error "the ramp of [format %.0f [expr {$ramp * 1e6}]] us leaves nothing of the\
            [format %.0f [expr {[dict get $wake time] * 1e6}]] us of row [dict get $wake row]"
    }
    set gate [expr {[dict get $window vg_min] - [dict get $window design_margin]}]
    set drop [expr {[dict get $spec dropout] - [dict get $pass dropout_margin]}]
    if {$drop <= 0} {error "the dropout margin leaves no drop across the pass device"}
    set charge [expr {[dict get $regulator output capacitance] * [dict get $wake vout] / $ramp}]
    set leakage [expr {[dict get $regulator divider leakage_share] * [dict get $spec vout_min] \
        / [dict get $regulator divider resistance]}]
    set high_gate [expr {[dict get $spec vin_max] - [dict get $window vg_max_margin]}]
    return [dict create \
        drive [dict create row dropout vin [dict get $spec vin_min] vg $gate vsd $drop sense min \
            limit [expr {[dict get $pass drive_spare] * [dict get $spec load]}]] \
        wake [dict create row [dict get $wake row] vin [dict get $spec vin_min] vg $gate sense min \
            vsd [expr {[dict get $spec vin_min] - [dict get $wake vout]}] \
            limit [expr {[dict get $regulator wake spare] * ([dict get $wake load] + $charge)}]] \
        leakage [dict create row pass_off vin [dict get $spec vin_max] vg $high_gate sense max \
            vsd [expr {[dict get $spec vin_max] - [dict get $spec vout_min]}] limit $leakage]]
}

# current per um of the pass finger at one condition, the worst over the corners
proc swelt::size::per_um {table corners length condition} {
    set pick {}
    foreach corner $corners {
        set vsg [expr {[dict get $condition vin] - [dict get $condition vg]}]
        set id [dict get [swelt::tables::lookup $corner $table $length 1 $vsg [dict get $condition vsd] 0] id]
        if {$pick eq ""
            || ([dict get $condition sense] eq "min" && $id < [lindex $pick 1])
            || ([dict get $condition sense] eq "max" && $id > [lindex $pick 1])} {
            set pick [list $corner $id]
        }
    }
    return $pick
}

proc swelt::size::lcm {a b} {
    set x $a
    set y $b
    while {$y != 0} {lassign [list $y [expr {$x % $y}]] x y}
    return [expr {$a / $x * $b}]
}

# the passing candidate of least gate area; a tie goes to the first
proc swelt::size::least_area {candidates} {
    set best {}
    foreach candidate $candidates {
        foreach key {area verdict} {
            if {![dict exists $candidate $key]} {error "a candidate has no $key: '$candidate'"}
        }
        set area [dict get $candidate area]
        if {![string is double -strict $area] || $area != $area || $area <= 0} {
            error "a candidate's area is not a positive number: '$area'"
        }
        if {[dict get $candidate verdict] ne "pass"} continue
        if {$best eq "" || $area < [dict get $best area]} {set best $candidate}
    }
    return $best
}

# the entry whose value of key is least (sense min) or greatest (sense max); a tie goes to the first
proc swelt::size::pick {entries key sense} {
    if {$sense ni {min max}} {error "pick: sense must be min or max, not '$sense'"}
    if {[llength $entries] == 0} {error "pick: nothing to pick from"}
    set best {}
    foreach entry $entries {
        if {![dict exists $entry $key]} {error "pick: an entry has no $key"}
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value != $value} {error "pick: $key is not a number: '$value'"}
        if {$best eq "" || ($sense eq "max" && $value > [dict get $best $key])
                || ($sense eq "min" && $value < [dict get $best $key])} {
            set best $entry
        }
    }
    return $best
}

# every length of the finger's table, and the least gate area that meets the three conditions
proc swelt::size::pass {spec regulator} {
    set choice [dict get $regulator pass]
    set table [dict get $choice table]
    set corners [dict keys [dict get $spec corners]]
    set conditions [pass_conditions $spec $regulator]
    set step [lcm [dict get $choice per_instance] [dict get $choice columns]]
    set lengths [swelt::tables::lengths [lindex $corners 0] $table]

    set candidates {}
    foreach length $lengths {
        set figures {}
        foreach name {drive wake leakage} {
            dict set figures $name [per_um $table $corners $length [dict get $conditions $name]]
        }
        set needed 0
        foreach name {drive wake} {
            set width [expr {[dict get $conditions $name limit] / [lindex [dict get $figures $name] 1]}]
            if {$width > $needed} {set needed $width; set binding $name}
        }
        set needed [expr {$needed * [dict get $choice table_margin]}]
        set fingers [expr {int(ceil($needed / [dict get $choice finger_width] / $step - 1e-9)) * $step}]
        set width [expr {$fingers * [dict get $choice finger_width]}]
        set leakage [expr {[lindex [dict get $figures leakage] 1] * $width}]
        set verdict [expr {$leakage <= [dict get $conditions leakage limit] ? "pass" : "fail"}]
        lappend candidates [dict create length $length fingers $fingers width $width \
            area [expr {$length * $width}] binding $binding figures $figures leakage $leakage verdict $verdict]
    }

    set best [least_area $candidates]
    if {$best eq ""} {
        set least [lindex [lsort -real -index 1 [lmap c $candidates {list [dict get $c length] [dict get $c leakage]}]] 0]
        error [format "no finger count of %s meets the specification: the pass_off row binds, since the width\
            that the %s and wake rows need leaks at least %.3g uA (L %s um) against %.3g uA" \
            $table [dict get $conditions drive row] [expr {[lindex $least 1] * 1e6}] [lindex $least 0] \
            [expr {[dict get $conditions leakage limit] * 1e6}]]
    }
    return [dict create conditions $conditions candidates $candidates choice $best]
}

# resistor segments at two lengths and each capacitor, at one corner
proc swelt::size::passives_deck {corner buffer} {
    set resistor [lindex [dict get $buffer shift] 0]
    set zero [dict get $buffer zero]
    lassign [dict get $buffer zero_cap] zero_device zero_w zero_l
    lassign [dict get $buffer shift_cap] shift_device shift_w shift_l
    set lines [list "* passives of ldo_buffer at [dict get $corner name], written by tool/swelt size" \
        [swelt::ngspice::corner_models $corner]]
    foreach {name length} {short 50 long 100} {
        lappend lines "x$name n$name 0 0 sky130_fd_pr__$resistor l=$length" "v$name n$name 0 0.05"
    }
    lappend lines "xzero nzero 0 0 sky130_fd_pr__[lindex $zero 0] l=[lindex $zero 1]" "vzero nzero 0 0.05"
    lappend lines "xczero czero 0 sky130_fd_pr__$zero_device w=$zero_w l=$zero_l" "vczero czero 0 dc 0 ac 1"
    lappend lines "xcshift cshift 0 sky130_fd_pr__$shift_device w=$shift_w l=$shift_l" "vcshift cshift 0 dc 0 ac 1"
    lappend lines .control "set num_threads=1" op
    foreach name {short long zero} {
        lappend lines "let r_$name = 0.05 / abs(i(v$name))" "echo \"r_$name = \$&r_$name\""
    }
    lappend lines "ac lin 1 1e6 1e6"
    foreach name {czero cshift} {
        lappend lines "let $name = abs(imag(i(v$name))) / (2 * pi * 1e6)" "echo \"$name = \$&$name\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# the passives of every corner: ohm per um and ohm at zero length of the shift resistor, the zero chain and its capacitor
proc swelt::size::passives {spec regulator folder} {
    set buffer [dict get $regulator buffer]
    set jobs {}
    dict for {name corner} [dict get $spec corners] {
        lappend jobs [file join $folder passives $name] passives_$name [passives_deck $corner $buffer]
    }
    set outputs [swelt::ngspice::batch $jobs]
    set result {}
    dict for {name corner} [dict get $spec corners] {
        set values [swelt::predict::figures [dict get $outputs passives_$name] {r_short r_long r_zero czero cshift}]
        dict with values {}
        set slope [expr {($r_long - $r_short) / 50.0}]
        dict set result $name [dict create slope $slope offset [expr {$r_short - 50 * $slope}] \
            r_zero [expr {$r_zero * [lindex [dict get $buffer zero] 2]}] \
            c_zero [expr {$czero * [lindex [dict get $buffer zero_cap] 3]}] c_shift $cshift]
    }
    return $result
}

# Segment length of the level shift, centred in the window that VG,min and VG,max leave over
# the corners. The chain carries the current of a unit sink whose drain is FB_DRIVE, which the
# buffer's loop holds at its input: at the floor that sink is in triode and carries less than
# the unit, so the shift there is smaller than at the ceiling.
proc swelt::size::shift {spec regulator passives} {
    set window [dict get $regulator window]
    set buffer [dict get $regulator buffer]
    lassign [dict get $buffer shift] device count
    set unit [dict get $buffer unit]
    set floor [dict get $window floor]
    set ceiling [expr {[dict get $spec vin_max] - [dict get $window ceiling_drop]}]
    set high [expr {[dict get $window vg_min] - $floor}]
    set low [expr {[dict get $window ceiling_drop] - [dict get $window vg_max_margin]}]
    lassign [dict get $buffer unit_n] sink_device sink_w sink_l

    set lines {}
    dict for {corner values} $passives {
        set vgs [swelt::model::diode $corner [list $sink_device $sink_w $sink_l] $unit]
        set at_floor [dict get [swelt::tables::lookup $corner $sink_device $sink_l $sink_w $vgs $floor 0] id]
        set at_ceiling [dict get [swelt::tables::lookup $corner $sink_device $sink_l $sink_w $vgs $ceiling 0] id]
        lappend lines [list $corner [dict get $values slope] [dict get $values offset] \
            [expr {$at_floor * $count}] [expr {$at_ceiling * $count}]]
    }

    # the length that balances the two margins, to the micrometre
    set best {}
    for {set candidate 1} {$candidate <= 1000} {incr candidate} {
        set top {}
        set bottom {}
        foreach line $lines {
            lassign $line corner slope offset floor_current ceiling_current
            set segment [expr {$offset + $slope * $candidate}]
            set at_floor [expr {$segment * $floor_current}]
            set at_ceiling [expr {$segment * $ceiling_current}]
            if {$top eq "" || $at_floor > [lindex $top 1]} {set top [list $corner $at_floor]}
            if {$bottom eq "" || $at_ceiling < [lindex $bottom 1]} {set bottom [list $corner $at_ceiling]}
        }
        set margin [expr {min($high - [lindex $top 1], [lindex $bottom 1] - $low)}]
        if {$best eq "" || $margin > [dict get $best margin]} {
            set best [dict create length $candidate margin $margin top $top bottom $bottom]
        }
    }
    if {[dict get $best margin] < 0} {
        error [format "no length of %s meets both ends of the gate window: the shift reaches %.3f V at the floor (%s)\
            and %.3f V at the ceiling (%s) against at most %.3f V and at least %.3f V, so rows vg_min and vg_max bind" \
            $device [lindex [dict get $best top] 1] [lindex [dict get $best top] 0] \
            [lindex [dict get $best bottom] 1] [lindex [dict get $best bottom] 0] $high $low]
    }
    dict set best window [list $low $high]
    dict set best lines $lines
    return $best
}

# the buffer entries in the form of spec/ldo_buffer.tcl
proc swelt::size::buffer_sizes {regulator pair shift pulldown} {
    set buffer [dict get $regulator buffer]
    set sizes {}
    foreach key {unit_n unit_p cascode_bias} {dict set sizes $key [dict get $buffer $key]}
    dict set sizes pair [list [dict get $pair device] [dict get $pair width] [dict get $pair length] [dict get $pair count]]
    foreach key {tail_units fold_units cascode loop1_units loop1_diode} {dict set sizes $key [dict get $buffer $key]}
    dict set sizes pulldown [list {*}[dict get $buffer loop1_diode] $pulldown]
    foreach key {loop2_units pullup} {dict set sizes $key [dict get $buffer $key]}
    lassign [dict get $buffer shift] device count
    dict set sizes shift [list $device $shift $count]
    foreach key {shift_cap zero zero_cap switch_small switch_out} {dict set sizes $key [dict get $buffer $key]}
    return $sizes
}

proc swelt::size::pass_sizes {regulator fingers length} {
    set choice [dict get $regulator pass]
    return [dict create device [dict get $choice device] fingers $fingers \
        finger_width [dict get $choice finger_width] per_instance [dict get $choice per_instance] length $length]
}

# the passives of swelt::model at one corner, for the chains of the buffer's sizes
proc swelt::size::buffer_passives {values buffer} {
    lassign [dict get $buffer shift] - length count
    return [dict create r_shift [expr {([dict get $values offset] + [dict get $values slope] * $length) * $count}] \
        r_zero [dict get $values r_zero] c_zero [dict get $values c_zero]]
}

# the buffer at the full load at every corner, with the current it draws
proc swelt::size::corner_points {spec regulator sizes pass passives} {
    set points {}
    dict for {corner values} $passives {
        set model [buffer_passives $values $sizes]
        set point [buffer_point $corner [dict get $spec corners $corner vdd] [dict get $spec load] $sizes $pass $model]
        dict set point current [buffer_current [dict get $point op] [dict get $regulator buffer]]
        dict set point model $model
        dict set points $corner $point
    }
    return $points
}

# currents drawn from VIN by the buffer at an operating point of swelt::model
proc swelt::size::buffer_current {op buffer} {
    dict with op {}
    return [expr {$i_tail + $i_d + $i_y + $i_y + [dict get $buffer unit] + $i_cb + $i_4}]
}

# One point of the buffer driving the pass device: r_o,buf from equation (4), p3 from (3)
# with C_P of the pass device, and the impedance corner of the model.
proc swelt::size::buffer_point {corner vin load buffer pass values} {
    variable pi
    if {[catch {swelt::model::operating_point $corner $vin $load $buffer $pass $values} op]} {
        error [format "the buffer has no operating point at %s, VIN %s V and %g mA with pull-up %s and %s pull-downs: %s" \
            $corner $vin [expr {$load * 1e3}] [join [lrange [dict get $buffer pullup] 1 2] /] \
            [lindex [dict get $buffer pulldown] 3] $op]
    }
    dict set op i_cb [dict get [swelt::model::at $corner [dict get [swelt::model::records $buffer $pass] unit_p] \
        [dict get $op v_pb] [expr {$vin - [dict get $op v_cg]}] 0] id]
    set ss [swelt::model::small_signal $corner $op $buffer $pass]
    set ro [swelt::model::robuf $ss]
    set p3_equation [expr {1.0 / (2 * $pi * $ro * [dict get $ss c_pass])}]
    return [dict create op $op ss $ss ro $ro c_pass [dict get $ss c_pass] p3_equation $p3_equation \
        p3 [swelt::model::p3 $ss $values]]
}

# The pull-down count: p3 rises with the current of the output branches, so they take what the
# buffer's budget leaves at the corner that draws most. The count must then meet p3 at every corner.
proc swelt::size::pulldown {spec regulator pair shift passives pass} {
    set buffer [dict get $regulator buffer]
    set budget [dict get $buffer current_budget]
    set target [expr {[dict get $regulator loop p3_ratio] * [dict get $regulator loop unity_max]}]
    set rows {}
    foreach count [lsort -integer [dict get $buffer pulldown_counts]] {
        set sizes [buffer_sizes $regulator $pair $shift $count]
        if {[catch {corner_points $spec $regulator $sizes $pass $passives} points]} {
            lappend rows [dict create count $count problem $points within 0 meets 0]
            continue
        }
        set most [lindex [lsort -real -decreasing -index 1 [lmap {c p} $points {list $c [dict get $p current]}]] 0]
        set least [lindex [lsort -real -index 1 [lmap {c p} $points {list $c [dict get $p p3_equation]}]] 0]
        lappend rows [dict create count $count points $points most $most least $least \
            within [expr {[lindex $most 1] <= $budget}] meets [expr {[lindex $least 1] >= $target}]]
    }
    set pick {}
    foreach row $rows {
        if {[dict get $row within]} {set pick $row}
    }
    if {$pick eq ""} {
        set row [lindex $rows 0]
        if {[dict exists $row problem]} {error [dict get $row problem]}
        error [format "no pull-down count keeps the buffer inside its budget: %d draws %.3g uA at %s against %.3g uA,\
            so row buffer_current binds" [dict get $row count] [expr {[lindex [dict get $row most] 1] * 1e6}] \
            [lindex [dict get $row most] 0] [expr {$budget * 1e6}]]
    }
    if {![dict get $pick meets]} {
        error [format "p3 from equation (3) is %.3g MHz at %s with %d pull-downs, the most that the budget of %.3g uA\
            allows, against %.3g MHz, so row p3 binds" [expr {[lindex [dict get $pick least] 1] / 1e6}] \
            [lindex [dict get $pick least] 0] [dict get $pick count] [expr {$budget * 1e6}] [expr {$target / 1e6}]]
    }
    set first {}
    foreach row $rows {
        if {[dict get $row meets] && $first eq ""} {set first [dict get $row count]}
    }
    return [dict create count [dict get $pick count] rows $rows pick $pick target $target budget $budget least_meeting $first]
}

# every transistor of the buffer and the pass device at one operating point, as
# {name role device width length count vgs vds vsb} with magnitudes for pfets
proc swelt::size::bias_devices {corner op buffer pass vin vout} {
    set load [dict get $op load]
    dict with op {}
    set rows {}
    foreach {name role key count vgs vds vsb} [list \
        xmn0 "bias diode" unit_n 1 $v_ibias $v_ibias 0 \
        xmnp "bias sink of PB" unit_n 1 $v_ibias [expr {$vin - $v_pb}] 0 \
        xmp0 "PB diode" unit_p 1 $v_pb $v_pb 0 \
        xmpc "cascode bias source" unit_p 1 $v_pb [expr {$vin - $v_cg}] 0 \
        xmnc "cascode bias diode" cascode_bias 1 $v_cg $v_cg 0 \
        xmpt "tail" unit_p [dict get $buffer tail_units] $v_pb [expr {$vin - $v_s}] 0 \
        xm1 "M1, input half of the pair" pair 1 [expr {$v_s - $v_in}] [expr {$v_s - $v_a}] 0 \
        xm1b "M1b, feedback half of the pair" pair 1 [expr {$v_s - $v_fb}] $v_s 0 \
        xmnr "level shift sink" unit_n 1 $v_ibias $v_fb 0 \
        xmna "fold sinks" unit_n [dict get $buffer fold_units] $v_ibias $v_a 0 \
        xmcg "cascodes to D" cascode 1 $vgs_cg [expr {$v_d - $v_a}] $v_a \
        xm3 "M3, cascodes to Y" cascode 1 $vgs_cg [expr {$v_y - $v_a}] $v_a \
        xmpx "loop 1 sources" unit_p [dict get $buffer loop1_units] $v_pb [expr {$vin - $v_d}] 0 \
        xmd "loop 1 diode" loop1_diode 1 $v_d $v_d 0 \
        xm2 "M2, pull-downs" pulldown 1 $v_d $v_gate 0 \
        xmp3 "loop 2 source" unit_p [dict get $buffer loop2_units] $v_pb [expr {$vin - $v_y}] 0 \
        xm4 "M4, pull-up" pullup 1 [expr {$vin - $v_y}] [expr {$vin - $v_gate}] 0] {
        set entry [dict get $buffer $key]
        lassign $entry device width length
        set repeat $count
        if {$key in {cascode pulldown}} {set repeat [lindex $entry 3]}
        set fingers 1
        if {$key eq "pair"} {set fingers [lindex $entry 3]}
        lappend rows [list $name $role $device $width $length $repeat $fingers $vgs $vds $vsb]
    }
    # the pass device at the load with VOUT at the top code, where its VSD is least
    set table [dict get $pass device]/[dict get $pass finger_width]
    set width [expr {[dict get $pass fingers] * [dict get $pass finger_width]}]
    set vsg [swelt::tables::vgs_at $corner $table [dict get $pass length] $width $load [expr {$vin - $vout}] 0]
    lappend rows [list xpass "pass device" $table $width [dict get $pass length] 1 [dict get $pass fingers] \
        $vsg [expr {$vin - $vout}] 0]
    return $rows
}

# drain current, gm/ID and VDSsat (2 ID / gm) of each device from the tables
proc swelt::size::device_figures {corner rows} {
    set result {}
    foreach row $rows {
        lassign $row name role device width length repeat fingers vgs vds vsb
        set table [swelt::tables::table_name $device $width]
        if {[string first / $device] >= 0} {set table $device}
        set total [expr {$width * $repeat}]
        set point [swelt::tables::lookup $corner $table $length $total $vgs $vds $vsb]
        set id [dict get $point id]
        set gm [dict get $point gm]
        set efficiency [expr {$id > 0 ? $gm / $id : 0}]
        set vdsat [expr {$gm > 0 ? 2 * $id / $gm : 0}]
        lappend result [dict create name $name role $role device $device width $width length $length \
            repeat $repeat fingers $fingers corner $corner id $id gm_id $efficiency vgs $vgs vds $vds vdsat $vdsat]
    }
    return $result
}

# of each device, the corner where VDS stands least above VDSsat
proc swelt::size::worst_devices {by_corner} {
    set worst {}
    dict for {corner devices} $by_corner {
        foreach device $devices {
            set name [dict get $device name]
            set margin [expr {[dict get $device vds] - [dict get $device vdsat]}]
            if {![dict exists $worst $name] || $margin < [dict get $worst $name margin]} {
                dict set device margin $margin
                dict set worst $name $device
            }
        }
    }
    return $worst
}

# an override of spec/regulator.tcl in place of the tool's value
proc swelt::size::choose {regulator key value} {
    set overrides [dict get $regulator overrides]
    if {![dict exists $overrides $key]} {return [list $value {}]}
    lassign [dict get $overrides $key] chosen reason
    return [list $chosen [list $key $value $chosen $reason]]
}

# drop of the pull-up in triode carrying the chain's current, with its gate pulled onto the fold node
proc swelt::size::pullup_drop {corner buffer current vsg} {
    lassign [dict get $buffer pullup] device width length
    set high 0.5
    if {[dict get [swelt::tables::lookup $corner $device $length $width $vsg $high 0] id] < $current} {
        error "the pull-up at $corner carries less than [format %.3g $current] A at VSD = $high V"
    }
    set drain [list apply {{corner device length width vsg vsd} {
        dict get [swelt::tables::lookup $corner $device $length $width $vsg $vsd 0] id
    }} $corner $device $length $width $vsg]
    return [swelt::model::bisect $drain $current 0.0 $high 40]
}

# VSD at which the pass device carries the load with its gate at VG,min, VOUT 1% low at the top code
proc swelt::size::pass_dropout {corner pass spec gate} {
    set table [dict get $pass device]/[dict get $pass finger_width]
    set width [expr {[dict get $pass fingers] * [dict get $pass finger_width]}]
    set edge [expr {0.99 * [dict get $spec vout_max]}]
    set drain [list apply {{corner table length width edge gate vsd} {
        dict get [swelt::tables::lookup $corner $table $length $width [expr {$edge + $vsd - $gate}] $vsd 0] id
    }} $corner $table [dict get $pass length] $width $edge $gate]
    return [swelt::model::bisect $drain [dict get $spec load] 0.0 0.6 40]
}

# the whole sizing in memory: sizes, followers, devices, predictions and the report
proc swelt::size::run {limits_path regulator_path folder} {
    set spec [specification $limits_path]
    set regulator [regulator $regulator_path]
    set corners [dict keys [dict get $spec corners]]
    foreach corner $corners {swelt::tables::load $corner [dict get $regulator pass table]}
    set overrides {}

    # pass device
    set pass_result [pass $spec $regulator]
    set choice [dict get $pass_result choice]
    lassign [choose $regulator pass.fingers [dict get $choice fingers]] fingers override
    if {$override ne ""} {lappend overrides $override}
    lassign [choose $regulator pass.length [dict get $choice length]] length override
    if {$override ne ""} {lappend overrides $override}
    set pass [pass_sizes $regulator $fingers $length]

    # level shift, pair and pull-downs
    set passives [passives $spec $regulator $folder]
    set shift_result [shift $spec $regulator $passives]
    lassign [choose $regulator buffer.shift [dict get $shift_result length]] shift override
    if {$override ne ""} {lappend overrides $override}
    lassign [dict get $regulator buffer pair] device width length_pair count
    set pair [dict create device $device width $width length $length_pair count $count]
    set pulldown_result [pulldown $spec $regulator $pair $shift $passives $pass]
    lassign [choose $regulator buffer.pulldown [dict get $pulldown_result count]] pulldowns override
    if {$override ne ""} {lappend overrides $override}
    set buffer [buffer_sizes $regulator $pair $shift $pulldowns]

    # operating points at the full load, and the devices at each corner
    set points [corner_points $spec $regulator $buffer $pass $passives]
    set devices {}
    dict for {corner point} $points {
        dict set devices $corner [device_figures $corner [bias_devices $corner [dict get $point op] $buffer $pass \
            [dict get $spec corners $corner vdd] [dict get $spec vout_max]]]
    }

    # followers at the bias of M1
    set current [expr {[dict get $regulator buffer tail_units] * [dict get $regulator buffer unit] / 2.0}]
    set m1 [dict create model sky130_fd_pr__[dict get $pair device] w [dict get $pair width] l [dict get $pair length]]
    set followers [swelt::buffers::size $m1 $current tt [dict get $spec corners tt vdd]]

    set result [dict create spec $spec regulator $regulator pass_result $pass_result pass $pass \
        passives $passives shift_result $shift_result shift $shift pair $pair pulldown_result $pulldown_result \
        buffer $buffer points $points devices $devices followers $followers overrides $overrides]
    dict set result predictions [predictions $result]
    return $result
}

# predicted figures of the rows that signoff measures, each at the corner that sets it
proc swelt::size::predictions {result} {
    dict with result {}
    set window [dict get $regulator window]
    set floor [dict get $window floor]
    set vin_min [dict get $spec vin_min]
    set vin_max [dict get $spec vin_max]
    set ceiling [expr {$vin_max - [dict get $window ceiling_drop]}]
    set count [lindex [dict get $buffer shift] 2]
    set table [dict get $pass device]/[dict get $pass finger_width]
    set width [expr {[dict get $pass fingers] * [dict get $pass finger_width]}]
    set load [dict get $spec load]

    set rows {}
    foreach line [dict get $shift_result lines] {
        lassign $line corner slope offset floor_current ceiling_current
        set segment [expr {$offset + $slope * $shift}]
        set vg_min [expr {$floor + $segment * $floor_current}]
        set fold [dict get $points $corner op v_a]
        set drop [pullup_drop $corner $buffer [expr {$ceiling_current / $count}] [expr {$vin_max - $fold}]]
        set vg_max [expr {min($ceiling + $segment * $ceiling_current, $vin_max - $drop)}]
        set leakage [expr {[dict get [swelt::tables::lookup $corner $table [dict get $pass length] $width \
            [expr {$vin_max - $vg_max}] [expr {$vin_max - [dict get $spec vout_min]}] 0] id]}]
        set dropout [pass_dropout $corner $pass $spec $vg_min]
        set point [dict get $points $corner]
        lappend rows [dict create corner $corner vg_min $vg_min vg_max $vg_max pass_off $leakage \
            ro_buf [dict get $point ro] p3 [dict get $point p3] p3_equation [dict get $point p3_equation] \
            buffer_current [dict get $point current] dropout $dropout c_pass [dict get $point c_pass]]
    }

    set full [format %g [expr {$load * 1e3}]]
    set figures {
        vg_min max vdd_min "buffer input at the floor" V 1
        vg_max min vdd_max "buffer input at the ceiling" V 1
        pass_off max vdd_max "buffer input at the ceiling, VOUT at the lowest code" uA 1e6
        ro_buf max vdd_corner "full load" Ohm 1
        p3 min vdd_corner "full load, impedance corner of the gate node" MHz 1e-6
        p3_equation min vdd_corner "full load, equation (3) with r_o,buf of (4) and C_P" MHz 1e-6
        dropout max vdd_none "full load, top code, gate at VG,min" mV 1e3
        buffer_current max vdd_corner "full load" uA 1e6
    }
    set predicted {}
    foreach {name sense supply condition unit scale} $figures {
        set row [pick $rows $name $sense]
        set pick [dict create value [dict get $row $name] corner [dict get $row corner]]
        set corner [dict get $pick corner]
        switch -- $supply {
            vdd_min {set vdd $vin_min}
            vdd_max {set vdd $vin_max}
            vdd_corner {set vdd [dict get $spec corners $corner vdd]}
            vdd_none {set vdd $vin_max}
        }
        dict set pick vdd $vdd
        dict set pick load $full
        dict set pick condition $condition
        dict set pick unit $unit
        dict set pick scale $scale
        dict set predicted $name $pick
    }
    return [dict create rows $rows figures $predicted]
}

# the sizing files in the form that tool/swelt netlist reads
proc swelt::size::sizing_files {result limits_path regulator_path} {
    set title "# generated by tool/swelt size from $limits_path and $regulator_path"
    set pass [dict get $result pass]
    set lines [list $title \
        "# the kit's models take at most 1000 um of total width on one instance," \
        "# so the fingers are written as repeated instances" ""]
    foreach key {device fingers finger_width per_instance length} {
        lappend lines "dict set pass $key [dict get $pass $key]"
    }
    set conditions [dict get $result pass_result conditions]
    lappend lines "" "# currents of its source and drain metal (A): the full load, and the wake condition of the sizing" \
        "dict set pass load [dict get $result spec load]" \
        "dict set pass wake [format %.6g [dict get $conditions wake limit]]"
    dict set files ldo_pass.tcl [join $lines \n]\n

    set lines [list $title "# each entry: device, width, length (um), and a count of repeated instances;" \
        "# resistor chains: device, segment length (um) and segment count" ""]
    dict for {key value} [dict get $result buffer] {
        lappend lines "dict set buffer $key [list $value]"
    }
    dict set files ldo_buffer.tcl [join $lines \n]\n

    if {[dict exists $result core]} {
        set lines [list $title "# each entry: device, width, length (um), and a count of repeated instances" ""]
        dict for {key value} [dict get $result core sizes] {
            lappend lines "dict set core $key [list $value]"
        }
        dict set files ldo_core.tcl [join $lines \n]\n
    }

    set lines [list $title "# the three buffers of the comparison at the bias of M1" ""]
    dict for {key value} [dict get $result followers] {
        lappend lines "dict set buffers $key [list $value]"
    }
    dict set files buffers.tcl [join $lines \n]\n
    return $files
}

proc swelt::size::si {value unit scale} {
    set number [expr {$value * $scale}]
    if {abs($number) >= 1e4} {return "[format %.0f $number] $unit"}
    return "[format %.4g $number] $unit"
}

# the report of every choice, device and predicted figure
proc swelt::size::report {result limits_path regulator_path} {
    dict with result {}
    set lines {}
    set load [expr {[dict get $spec load] * 1e3}]
    lappend lines "sizing of ldo_pass, ldo_buffer and ldo_core from $limits_path and $regulator_path" ""
    lappend lines [format "specification: VIN %.2f V to %.2f V, VOUT %.3f V (code %s) to %.3f V (code %s), load up to %g mA,\
        dropout %.0f mV, %s at code %s and %g mA within %.0f us" \
        [dict get $spec vin_min] [dict get $spec vin_max] [dict get $spec vout_min] [dict get $spec code_min] \
        [dict get $spec vout_max] [dict get $spec code_max] $load [expr {[dict get $spec dropout] * 1e3}] \
        [dict get $spec wake row] [dict get $spec wake code] [expr {[dict get $spec wake load] * 1e3}] \
        [expr {[dict get $spec wake time] * 1e6}]]

    # pass device
    lappend lines "" "pass device, [dict get $regulator pass table] fingers, the worst corner of each condition"
    dict for {name condition} [dict get $pass_result conditions] {
        set sense [expr {[dict get $condition sense] eq "min" ? "at least" : "at most"}]
        lappend lines [format "  %-8s row %-14s VIN %.2f V, VG %.3f V, VSD %.3f V, %s %s" $name \
            [dict get $condition row] [dict get $condition vin] [dict get $condition vg] [dict get $condition vsd] \
            $sense [si [dict get $condition limit] mA 1e3]]
    }
    lappend lines [format "  %-6s %-22s %-22s %-22s %8s %9s %12s %s" L "drive (uA/um)" "wake (uA/um)" \
        "leakage (nA/um)" fingers "width" "leakage" verdict]
    foreach candidate [dict get $pass_result candidates] {
        set figures [dict get $candidate figures]
        lappend lines [format "  %-6s %-22s %-22s %-22s %8d %9s %12s %s" [dict get $candidate length] \
            "[format %.4g [expr {[lindex [dict get $figures drive] 1] * 1e6}]] [lindex [dict get $figures drive] 0]" \
            "[format %.4g [expr {[lindex [dict get $figures wake] 1] * 1e6}]] [lindex [dict get $figures wake] 0]" \
            "[format %.4g [expr {[lindex [dict get $figures leakage] 1] * 1e9}]] [lindex [dict get $figures leakage] 0]" \
            [dict get $candidate fingers] "[dict get $candidate width] um" [si [dict get $candidate leakage] uA 1e6] \
            "[dict get $candidate verdict], binding [dict get $candidate binding]"]
    }
    set choice [dict get $pass_result choice]
    lappend lines [format "  chosen: L %s um, %d fingers of %s um (%d um), the least gate area that meets all three,\
        rounded up to a multiple of %d fingers after a table margin of %s" [dict get $pass length] \
        [dict get $pass fingers] [dict get $pass finger_width] \
        [expr {[dict get $pass fingers] * [dict get $pass finger_width]}] \
        [lcm [dict get $regulator pass per_instance] [dict get $regulator pass columns]] \
        [dict get $regulator pass table_margin]]

    # level shift
    lappend lines "" "level shift, [lindex [dict get $buffer shift] 2] segments of [lindex [dict get $buffer shift] 0]"
    lassign [dict get $shift_result window] low high
    lappend lines [format "  window: at most %.3f V at the floor (VG,min %.2f V less the floor of %.2f V),\
        at least %.3f V at the ceiling (VIN - %.2f V + shift reaching VIN - %.2f V)" $high \
        [dict get $regulator window vg_min] [dict get $regulator window floor] $low \
        [dict get $regulator window ceiling_drop] [dict get $regulator window vg_max_margin]]
    lappend lines [format "  %-8s %14s %16s %16s %16s" corner "ohm per um" "chain current" "shift at floor" "shift at ceiling"]
    set count [lindex [dict get $buffer shift] 2]
    foreach line [dict get $shift_result lines] {
        lassign $line corner slope offset floor_current ceiling_current
        set segment [expr {$offset + $slope * $shift}]
        lappend lines [format "  %-8s %14.1f %16s %16s %16s" $corner $slope \
            "[format %.3f [expr {$floor_current / $count * 1e6}]] to [format %.3f [expr {$ceiling_current / $count * 1e6}]] uA" \
            [si [expr {$segment * $floor_current}] V 1] [si [expr {$segment * $ceiling_current}] V 1]]
    }
    lappend lines [format "  chosen: %d um per segment, %.0f mV of margin at both ends (%s at the floor, %s at the ceiling)" \
        [dict get $shift_result length] [expr {[dict get $shift_result margin] * 1e3}] \
        [lindex [dict get $shift_result top] 0] [lindex [dict get $shift_result bottom] 0]]
    if {$shift != [dict get $shift_result length]} {
        lappend lines "  the shifts above are those of the $shift um of the override below"
    }

    # pull-downs
    lappend lines "" [format "output branches: pull-down count against the buffer budget of %s and p3 of at least %s\
        (%s times the highest unity-gain frequency)" [si [dict get $pulldown_result budget] uA 1e6] \
        [si [dict get $pulldown_result target] MHz 1e-6] [dict get $regulator loop p3_ratio]]
    lappend lines [format "  %-6s %-26s %-30s %s" count "most current" "least p3 of (3) and (4)" verdict]
    foreach row [dict get $pulldown_result rows] {
        if {[dict exists $row problem]} {
            lappend lines [format "  %-6d no operating point" [dict get $row count]]
            continue
        }
        set verdicts {}
        if {![dict get $row within]} {lappend verdicts "over budget"}
        if {![dict get $row meets]} {lappend verdicts "p3 short"}
        if {[llength $verdicts] == 0} {lappend verdicts ok}
        lappend lines [format "  %-6d %-26s %-30s %s" [dict get $row count] \
            "[si [lindex [dict get $row most] 1] uA 1e6] [lindex [dict get $row most] 0]" \
            "[si [lindex [dict get $row least] 1] MHz 1e-6] [lindex [dict get $row least] 0]" [join $verdicts {, }]]
    }
    lappend lines [format "  chosen: %d, the most inside the budget, since both terms of (4) grow with the current\
        of the output branches; %s would meet p3 alone" [dict get $pulldown_result count] \
        [dict get $pulldown_result least_meeting]]

    # devices
    lappend lines "" "devices at the full load, each at the corner where VDS stands least above VDSsat (2 ID / gm)"
    lappend lines [format "  %-5s %-32s %-15s %8s %6s %5s %5s %8s %10s %7s %8s %8s %s" name role device W L count \
        nf corner ID gm/ID VDS VDSsat ""]
    set worst [worst_devices $devices]
    dict for {name entry} $worst {
        dict with entry {}
        set note [expr {$vds < $vdsat ? "VDS under VDSsat" : ""}]
        lappend lines [format "  %-5s %-32s %-15s %8s %6s %5d %5d %8s %10s %7.1f %8.3f %8.3f %s" $name $role \
            [lindex [split $device /] 0] $width $length $repeat $fingers $corner [si $id uA 1e6] $gm_id $vds $vdsat $note]
    }
    set chains [list shift [dict get $buffer shift] zero [dict get $buffer zero]]
    dict for {name chain} $chains {
        lassign $chain device length segments
        lappend lines [format "  %-5s %-32s %-15s %8s %6s %5d" $name "resistor chain" $device "0.35" $length $segments]
    }
    foreach name {shift_cap zero_cap} {
        lassign [dict get $buffer $name] device w l repeat
        lappend lines [format "  %-5s %-32s %-15s %8s %6s %5d" $name "capacitor" $device $w $l $repeat]
    }
    lappend lines "  the enable switches (switch_small [dict get $buffer switch_small], switch_out [dict get $buffer switch_out],\
        W and L in um) carry no current while EN is high"

    # followers
    set followers [dict get $result followers]
    lappend lines "" [format "buffers of Fig. 4 at the bias of M1 (%s, %s at %s)" \
        [si [expr {[dict get $followers unit] * [dict get $followers m1_units]}] uA 1e6] \
        "[dict get $followers m1 w]/[dict get $followers m1 l]" [dict get $followers corner]]
    set gm1 [dict get $followers m1_gm]
    set gds1 [dict get $followers m1_gds]
    set follower [swelt::equations::follower_ro $gm1 0 $gds1]
    set shunt [dict get $followers shunt]
    set shunt_point [swelt::tables::lookup tt [regsub {^sky130_fd_pr__} [dict get $shunt model] {}] \
        [dict get $shunt l] [dict get $shunt w] [dict get $followers shunt_vgs] 0.9 0]
    set super [swelt::equations::super_follower_ro $gm1 [dict get $shunt_point gm] [expr {1.0 / $gds1}]]
    set dual [dict get $points tt ro]
    lappend lines [format "  source follower: M1 and %d units, r_o 1/(gm1 + gds1) = %s" \
        [dict get $followers m1_units] [si $follower Ohm 1]]
    lappend lines [format "  super source follower: M1, shunt %s %g/%g at %d units, r_o 1/(gm1 gm3 ro1) = %s" \
        [regsub {^sky130_fd_pr__} [dict get $shunt model] {}] [dict get $shunt w] [dict get $shunt l] \
        [dict get $followers shunt_units] [si $super Ohm 1]]
    lappend lines [format "  dual-loop buffer: ldo_buffer as sized, r_o,buf of (4) = %s at tt and the full load" [si $dual Ohm 1]]
    set order [expr {$dual < $super && $super < $follower ? "holds" : "is broken"}]
    lappend lines "  the ordering of Fig. 4 (dual-loop < super source follower < source follower) $order"

    # predictions
    lappend lines "" "predicted figures, each at the corner that sets it"
    dict for {name figure} [dict get $predictions figures] {
        lappend lines [format "  %-15s %14s  %-8s VIN %.2f V, %s mA, %s" $name \
            [si [dict get $figure value] [dict get $figure unit] [dict get $figure scale]] [dict get $figure corner] \
            [dict get $figure vdd] [dict get $figure load] [dict get $figure condition]]
    }

    if {[dict exists $result core]} {lappend lines {*}[core_report [dict get $result core]]}

    # overrides
    lappend lines "" "overrides of $regulator_path"
    if {[llength $overrides] == 0} {lappend lines "  none"}
    foreach override $overrides {
        lassign $override key tool chosen reason
        lappend lines "  $key: $chosen in place of the tool's $tool, because $reason"
    }
    return [join $lines \n]\n
}

# a bench of benches/ with the corner's models, the given cells and its parameters set
proc swelt::size::bench_deck {root cells bench corner parameters} {
    set path [file join $root benches $bench.sp]
    set text [swelt::ngspice::read_text $path bench]
    set count [regsub -line {^\.lib .*$} $text [string map {\\ \\\\ & \\&} [swelt::ngspice::corner_models $corner]] text]
    if {$count != 1} {error "$path must hold exactly one .lib line"}
    foreach cell {ldo_buffer ldo_pass ldo_core} {
        regsub -line "^\\.include \\S*$cell\\.spice$" $text ".include [file join $cells $cell.spice]" text
    }
    foreach {name value} $parameters {
        if {[regsub -line "^(\\.param .*\\m$name=)\\S+" $text "\\1$value" text] != 1} {
            error "$path has no parameter $name on a .param line"
        }
    }
    return $text
}

# bench figures against the predicted ones: name in the prediction, name in the bench, bench unit in SI
namespace eval swelt::size {
    variable bench_figures {
        buffer {vg_min vg_min_v 1 vg_max vg_max_v 1 pass_off pass_off_ua 1e-6 ro_buf ro_buf_ohm 1
            p3 p3_hz 1 buffer_current buffer_ua 1e-6}
        dropout {dropout dropout_mv 1e-3}
        pass_transient {}
    }
}

# the runs of the comparison: at the corner that sets each figure, or once at each corner of a list
proc swelt::size::compare_runs {result corners} {
    set spec [dict get $result spec]
    set load [format %g [expr {[dict get $spec load] * 1e3}]]
    set figures [dict get $result predictions figures]
    set runs {}
    if {[llength $corners] == 0} {
        set groups {}
        foreach name {vg_min vg_max pass_off ro_buf p3 buffer_current} {
            set figure [dict get $figures $name]
            set key [list [dict get $figure corner] [dict get $figure vdd]]
            dict lappend groups $key $name
        }
        dict for {key names} $groups {
            lassign $key corner vdd
            lappend runs [dict create name buffer_${corner}_$vdd bench buffer corner [dict get $spec corners $corner] \
                parameters [list vdd $vdd load_ma $load] figures $names]
        }
        set corner [dict get $figures dropout corner]
        lappend runs [dict create name dropout_$corner bench dropout corner [dict get $spec corners $corner] \
            parameters [list load_ma $load code [dict get $spec code_max]] figures dropout]
        return $runs
    }
    foreach corner $corners {
        if {![dict exists $spec corners $corner]} {error "no corner $corner in the specification"}
        set vdd [dict get $spec corners $corner vdd]
        set names {vg_min ro_buf p3 buffer_current}
        if {$vdd == [dict get $spec vin_max]} {lappend names vg_max pass_off}
        lappend runs [dict create name buffer_$corner bench buffer corner [dict get $spec corners $corner] \
            parameters [list vdd $vdd load_ma $load] figures $names]
        lappend runs [dict create name dropout_$corner bench dropout corner [dict get $spec corners $corner] \
            parameters [list load_ma $load code [dict get $spec code_max]] figures dropout]
        set resistance [format %.4g [expr {[vout $spec [dict get $spec wake code]] / [dict get $spec load]}]]
        lappend runs [dict create name pass_transient_$corner bench pass_transient corner [dict get $spec corners $corner] \
            parameters [list vdd $vdd rload $resistance] figures {}]
    }
    return $runs
}

# {where figure predicted measured unit scale} for each figure of each run
proc swelt::size::compare_rows {result runs outputs} {
    variable bench_figures
    set rows {}
    set predictions [dict get $result predictions]
    foreach run $runs {
        set bench [dict get $run bench]
        set corner [dict get $run corner name]
        set names [dict get $run figures]
        if {[llength $names] == 0} continue
        set wanted [lmap name $names {lindex [dict get $bench_figures $bench] [expr {[lsearch -exact [dict get $bench_figures $bench] $name] + 1}]}]
        set measured [swelt::predict::figures [dict get $outputs [dict get $run name]] $wanted]
        foreach name $names printed $wanted {
            set scale [lindex [dict get $bench_figures $bench] [expr {[lsearch -exact [dict get $bench_figures $bench] $name] + 2}]]
            set row [lsearch -inline -index 1 -exact [lmap entry [dict get $predictions rows] {list $entry [dict get $entry corner]}] $corner]
            set predicted [dict get [lindex $row 0] $name]
            set figure [dict get $predictions figures $name]
            set where $corner
            foreach {parameter value} [dict get $run parameters] {
                append where ", " [dict get {vdd "VIN %s V" load_ma "%s mA" code "code %s" rload "%s Ohm"} $parameter]
                set where [format $where $value]
            }
            lappend rows [list $where $name $predicted [expr {[dict get $measured $printed] * $scale}] \
                [dict get $figure unit] [dict get $figure scale]]
        }
    }
    return $rows
}

# the figures of a run that the sizing does not predict
proc swelt::size::unpredicted {run output} {
    if {[dict get $run bench] ne "pass_transient"} {return ""}
    set values [swelt::predict::figures $output {gate_undershoot_mv pass_peak_ma gate_settle_us}]
    return [format "gate undershoot %.3g mV, peak pass current %.3g mA, gate settles in %.3g us" \
        [dict get $values gate_undershoot_mv] [dict get $values pass_peak_ma] [dict get $values gate_settle_us]]
}

# the bound that a compared figure must meet, as {sense value}, from the limits and the design's budgets
proc swelt::size::bound {result name} {
    set spec [dict get $result spec]
    set regulator [dict get $result regulator]
    switch -- $name {
        vg_min {return [list max [dict get $regulator window vg_min]]}
        vg_max {return [list min [expr {[dict get $spec vin_max] - [dict get $regulator window vg_max_margin]}]]}
        pass_off {return [list max [dict get $result pass_result conditions leakage limit]]}
        p3 {return [list min [dict get $result pulldown_result target]]}
        dropout {return [list max [dict get $spec dropout]]}
        buffer_current {return [list max [dict get $regulator buffer current_budget]]}
    }
    return {}
}

# the core's part of the report
proc swelt::size::core_report {core} {
    set lines {}
    set divider [dict get $core divider]
    lappend lines "" [format "divider of ldo_core, %d segments of %s" [dict get $divider segments] [dict get $divider device]]
    lappend lines [format "  %-8s %12s %14s %14s" corner resistance "current, code 0" "current, top code"]
    dict for {corner values} [dict get $divider currents] {
        lassign $values resistance low high
        lappend lines [format "  %-8s %12s %14s %14s" $corner [si $resistance kOhm 1e-3] [si $low uA 1e6] [si $high uA 1e6]]
    }
    lappend lines [format "  chosen: %d um per segment, the design's resistance at tt" [dict get $divider length]]

    set generator [dict get $core generator]
    lappend lines "" [format "resistor of the tail's generator (%s), its source carrying one unit of %s at tt" \
        [dict get $core core tail_resistor] [si [dict get $generator unit] uA 1e6]]
    lappend lines [format "  %-8s %12s %12s" corner resistance "source current"]
    foreach row [dict get $generator rows] {
        lappend lines [format "  %-8s %12s %12s" [dict get $row corner] [si [dict get $row resistance] kOhm 1e-3] \
            [si [dict get $row current] uA 1e6]]
    }
    lappend lines [format "  chosen: %d um, the whole length nearest the unit at tt" [dict get $generator length]]

    set counts [dict get $core counts]
    lappend lines "" [format "counts of ldo_core from the amplifier's budget of %s at no load, the worst corner of each" \
        [si [dict get $core core current_budget] uA 1e6]]
    lappend lines [format "  %-6s %-6s %-7s %12s %-8s %s" tail sinks mirror current corner verdict]
    foreach row [dict get $counts rows] {
        lappend lines [format "  %-6d %-6d %-7d %12s %-8s %s" [dict get $row tail] [dict get $row sinks] [dict get $row mirror] \
            [expr {[dict get $row current] eq "Inf" ? "no point" : [si [dict get $row current] uA 1e6]}] [dict get $row corner] \
            [expr {[dict get $row fits] ? "within" : "over"}]]
    }
    lappend lines [format "  chosen: a tail of %d units, %d sinks on each fold node and %d mirror devices a side, the most within\
        the budget" [dict get $counts tail] [dict get $counts sinks] [dict get $counts mirror]]

    set biases [dict get $core biases]
    lassign [dict get $core core cascode_n_bias] bias_device bias_length
    lappend lines "" [format "biases of the common-gate devices: the fold sinks' VDS and the mirror's VSD against their knee (2 ID / gm\
        from the tables), least over the corners at the full load and the top code"]
    lappend lines [format "  %-7s %-22s %-24s %10s %-8s %s" group "n bias diode, um" "p bias resistor, um" room corner trial]
    foreach row [dict get $biases rows] {
        lappend lines [format "  %-7s %-22s %-24s %10s %-8s %s" [dict get $row group] "$bias_device [dict get $row width]/$bias_length" \
            "[dict get $core core cascode_p_drop] [dict get $row length]" \
            [expr {[dict get $row room] eq "-Inf" ? "no point" : [si [dict get $row room] mV 1e3]}] [dict get $row corner] \
            [dict get $row role]]
    }
    lappend lines [format "  chosen: the n bias diode %s %s/%g, the widest on the grid that keeps the sinks at their knee, and\
        the p bias resistor %s of %d um, the least that keeps the mirror at its knee" $bias_device [dict get $biases width] \
        $bias_length [dict get $core core cascode_p_drop] [dict get $biases length]]

    set cascode [dict get $core cascode]
    lappend lines "" [format "common-gate devices of ldo_core at their ratios of width to length, from the gain: the worst load\
        regulation against the design's goal of %s (the row's %s over %gx)" [si [dict get $cascode goal] mV 1e3] \
        [si [dict get $cascode limit] mV 1e3] [dict get $core core gain_margin]]
    lappend lines [format "  %-10s %12s %-8s %-5s %8s" "length, um" "VOUT change" corner code gain]
    foreach row [dict get $cascode rows] {
        if {[dict get $row load_regulation] eq "Inf"} {
            lappend lines [format "  %-10g no operating point: %s" [dict get $row length] [dict get $row text]]
            continue
        }
        lappend lines [format "  %-10g %12s %-8s %-5s %8.0f" [dict get $row length] [si [dict get $row load_regulation] mV 1e3] \
            [dict get $row corner] [dict get $row code] [dict get $row gain]]
    }
    set length [dict get $cascode length]
    lassign [dict get $core core cascode_n] device ratio
    lassign [dict get $core core cascode_p] pdevice pratio
    set rule [expr {[dict get $cascode shortfall] eq "" ? "goal" : "row"}]
    lappend lines [format "  chosen: %g um, the least length that meets the %s: %s %g/%g and %s %g/%g" $length $rule $device \
        [expr {$ratio * $length}] $length $pdevice [expr {$pratio * $length}] $length]
    if {[dict get $cascode shortfall] ne ""} {lappend lines "  missed: [dict get $cascode shortfall]"}

    set matched [dict get $core matched]
    lassign [dict get $core sizes pair] device width length count
    lappend lines "" [format "input pair of ldo_core, %d devices of %s at L %g um a side, from the core's share of %g%% of VOUT\
        sigma" $count $device $length [dict get $core core spread]]
    lappend lines [format "  held at %.3f%% for the scatter of %d samples (%.1f%% of a sigma, twice), less the other groups' %g%%:\
        %.3f%% for the pair, the sinks and the mirror" [dict get $matched held] [dict get $core core spread_samples] \
        [expr {[dict get $matched scatter] * 100}] [dict get $matched other] [dict get $matched target]]
    lappend lines [format "  %-10s %s" "width, um" "pair, sinks and mirror at tt, 1 mA, the lowest code"]
    dict for {trial figure} [lsort -stride 2 -integer -index 0 [dict get $core pair trials]] {
        lappend lines [format "  %-10s %s" $trial [expr {$figure eq "" ? "no operating point" : [format %.4f%% $figure]}]]
    }
    lappend lines [format "  chosen: %d x %s/%g um, the least whole width at the target" $count [dict get $core pair width] $length]

    set cn [dict get $core cn]
    lappend lines "" [format "capacitor on CN: %g times the gate capacitance of the two n common-gate devices, greatest over the\
        corners at the full load and the top code" [dict get $core core cn_cap_ratio]]
    lappend lines [format "  %s of gate at %s, %s a unit of %s: %d units" [si [dict get $cn gate] pF 1e12] [dict get $cn corner] \
        [si [dict get $cn each] pF 1e12] [dict get $core core cascode_n_cap] [dict get $cn count]]
    set switches [dict get $core switches]
    lappend lines "" [format "long sleep switches (pfet_01v8, W %g um) on EA, the tail's gate and PB: the off current with the\
        drain at the window's floor and VIN at its highest, worst over the corners, against %s" [dict get $switches width] \
        [si [dict get $switches limit] nA 1e9]]
    lappend lines [format "  %-10s %12s %-8s" "length, um" "off current" corner]
    foreach row [dict get $switches rows] {
        lappend lines [format "  %-10g %12s %-8s" [dict get $row length] [si [dict get $row leakage] nA 1e9] [dict get $row corner]]
    }
    lappend lines [format "  chosen: %g um, the least length within the limit" [dict get $switches length]]

    set cc [dict get $core cc]
    lappend lines "" "Cc of ldo_core from the loop model at every corner, both end codes and the loads of the design, ESR\
        [si [dict get $core esr] mOhm 1e3]"
    lappend lines {*}[margin_lines [dict get $cc results] [dict get $core cc full]]
    lappend lines [format "  chosen: %d units, the greatest least margin with load" [dict get $cc count]]
    if {[dict get $cc shortfall] ne ""} {lappend lines "  missed: [dict get $cc shortfall]"}
    set co [dict get $core co]
    lappend lines "" "Co of ldo_core by the same rule, with Cc in place"
    lappend lines {*}[margin_lines [dict get $co results] [dict get $core cc full]]
    lappend lines [format "  chosen: %d units" [dict get $co count]]
    set ff [dict get $core divider_cap]
    lappend lines "" "capacitor across the upper half of the divider by the same rule, with Cc and Co in place"
    lappend lines {*}[margin_lines [dict get $ff results] [dict get $core cc full]]
    lappend lines [format "  chosen: %d units" [dict get $ff count]]

    lappend lines "" "load regulation from the amplifier's gain, the pass gate's swing from no load to the full load"
    lappend lines [format "  %-8s %-5s %10s %8s %12s" corner code swing gain "VOUT change"]
    foreach row [dict get $core regulation] {
        lappend lines [format "  %-8s %-5s %10s %8.0f %12s" [dict get $row corner] [dict get $row code] \
            [si [dict get $row swing] mV 1e3] [dict get $row gain] [si [dict get $row load_regulation] mV 1e3]]
    }
    set worst [pick [dict get $core regulation] load_regulation max]
    set goal [expr {[dict get $core regulation_limit] / [dict get $core core gain_margin]}]
    lappend lines [format "  worst %s at %s, code %s, against the limit of %s; the design's goal of %s (%gx margin) is %s" \
        [si [dict get $worst load_regulation] mV 1e3] [dict get $worst corner] [dict get $worst code] \
        [si [dict get $core regulation_limit] mV 1e3] [si $goal mV 1e3] [dict get $core core gain_margin] \
        [expr {[dict get $worst load_regulation] <= $goal ? "met" : "not met"}]]
    lappend lines "" "line regulation from the pass device's gds and the cascodes' output conductance, mean of the lowest and highest VIN"
    lappend lines [format "  %-8s %8s %-5s %12s %12s %12s" corner load code "pass term" "cascode term" "VOUT change"]
    foreach row [dict get $core line] {
        lappend lines [format "  %-8s %8s %-5s %12s %12s %12s" [dict get $row corner] [si [dict get $row load] mA 1e3] \
            [dict get $row code] [si [dict get $row pass_term] mV/V 1e3] [si [dict get $row mirror_term] mV/V 1e3] \
            [si [dict get $row line_regulation] mV/V 1e3]]
    }
    set worst [pick [dict get $core line] line_regulation max]
    lappend lines [format "  worst %s at %s, %s, code %s, against the limit of %s" \
        [si [dict get $worst line_regulation] mV/V 1e3] [dict get $worst corner] [si [dict get $worst load] mA 1e3] \
        [dict get $worst code] [si [dict get $core line_limit] mV/V 1e3]]
    lappend lines "" "amplifier output against its branch's floor and ceiling (VDSsat as 2 ID / gm from the tables)"
    lappend lines [format "  %-8s %10s %12s %10s %10s %12s %10s" corner floor "EA, full" above ceiling "EA, no load" below]
    foreach row [dict get $core headroom] {
        dict with row {}
        lappend lines [format "  %-8s %10s %12s %10s %10s %12s %10s" $corner [si $floor V 1] [si $low V 1] [si $above mV 1e3] \
            [si $ceiling V 1] [si $high V 1] [si $below mV 1e3]]
    }

    set spread [dict get $core spread]
    lappend lines "" [format "VOUT sigma at tt, 1 mA and code 0 from the threshold mismatch, against the core's share of %g%%" \
        [dict get $core core spread]]
    foreach group {pair sinks mirror all} {
        lappend lines [format "  %-7s %10s" $group [si [dict get $spread $group] mV 1e3]]
    }
    lappend lines [format "  %.3f%% of VOUT" [expr {[dict get $spread all] / [dict get $spread vout] * 100}]]
    return $lines
}

# the least margins of the loop model for each count of a capacitor
proc swelt::size::margin_lines {results full} {
    set lines [list [format "  %-6s %-40s %s" count "least margin" "least margin with load"]]
    dict for {count result} $results {
        lassign [dict get $result least] least where
        lassign [dict get $result loaded] loaded loaded_where
        lappend lines [format "  %-6d %-40s %s" $count \
            "[format %.1f $least] deg at [swelt::coresize::point_text $where $full]" \
            "[format %.1f $loaded] deg at [swelt::coresize::point_text $loaded_where $full]"]
    }
    return $lines
}
