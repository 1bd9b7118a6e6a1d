package provide swelt::loop 1.0
package require swelt::tables
package require swelt::equations
package require swelt::model
package require swelt::ngspice
package require swelt::predict

namespace eval swelt::loop {
    variable pi [expr {acos(-1)}]
    variable unit 1e-6
    variable beta 0.5
    variable c_load 1e-6
    variable esl 1e-9

    # least margin of the budget, before extraction
    variable budget 55

    # tolerances of the comparison with ngspice
    variable ratio 1.5
    variable degrees 5

    # grid of the stability bench: 40 points a decade from 1 Hz to 1 GHz
    variable start 1.0
    variable decades 9
    variable per_decade 40
}

proc swelt::loop::vout {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {error "code '$code' is not one of 0 to 31"}
    return [expr {0.8 + 0.02 * $code}]
}

# device records of the error amplifier, widths summed over repeated instances
proc swelt::loop::records {core} {
    set r [dict create]
    foreach key {unit_n unit_p tail_source cascode_n cascode_n_bias cascode_p cascode_p_bias} {
        dict set r $key [swelt::model::device $core $key]
    }
    dict set r pair [swelt::model::device $core pair [lindex [dict get $core pair] 3]]
    dict set r mirror [swelt::model::device $core mirror [lindex [dict get $core mirror] 3]]
    dict set r sinks [swelt::model::device $core unit_n [dict get $core sink_units]]
    dict set r tail [swelt::model::device $core unit_p [dict get $core tail_units]]
    return $r
}

# resistors of ldo_buffer and ldo_core as name {device length}, one segment each
proc swelt::loop::resistors {buffer core} {
    return [list shift [lrange [dict get $buffer shift] 0 1] zero [lrange [dict get $buffer zero] 0 1] \
        divider [lrange [dict get $core divider] 0 1] drop [dict get $core cascode_p_drop] \
        shelf [lrange [dict get $core shelf_resistor] 0 1] tail [dict get $core tail_resistor]]
}

proc swelt::loop::capacitors {buffer core} {
    return [list zero [dict get $buffer zero_cap] shift [dict get $buffer shift_cap] \
        cc [dict get $core cc] co [dict get $core co] shelf [dict get $core shelf_capacitor] \
        divider [dict get $core divider_cap] cn [dict get $core cascode_n_cap]]
}

# passives of ldo_buffer and ldo_core at one corner, one instance or segment each:
# the resistance of each segment, the capacitance of its body to VSS, and each capacitor
proc swelt::loop::passives_deck {corner buffer core} {
    set text "* passives of ldo_buffer and ldo_core at one corner\n[swelt::predict::header $corner]"
    set resistors [resistors $buffer $core]
    foreach {name entry} $resistors {
        lassign $entry device length
        append text "xr$name r$name 0 0 sky130_fd_pr__$device l=$length\nvr$name r$name 0 0.05\n"
        append text "xp$name p$name p$name 0 sky130_fd_pr__$device l=$length\nvp$name p$name 0 dc 0 ac 1\n"
    }
    set capacitors [capacitors $buffer $core]
    foreach {name entry} $capacitors {
        lassign $entry device w l
        append text "xc$name c$name 0 sky130_fd_pr__$device w=$w l=$l\nvc$name c$name 0 dc 0 ac 1\n"
    }
    append text ".control\nset num_threads=1\nop\n"
    foreach {name entry} $resistors {
        append text "let r_segment_$name = 0.05 / abs(i(vr$name))\necho \"r_segment_$name = \$&r_segment_$name\"\n"
    }
    append text "ac lin 1 1e6 1e6\n"
    foreach {name entry} $capacitors {
        append text "let c_each_$name = abs(imag(i(vc$name))) / (2 * pi * 1e6)\necho \"c_each_$name = \$&c_each_$name\"\n"
    }
    foreach {name entry} $resistors {
        append text "let c_body_$name = abs(imag(i(vp$name))) / (2 * pi * 1e6)\necho \"c_body_$name = \$&c_body_$name\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc swelt::loop::passive_names {} {
    set names {}
    foreach name {shift zero divider drop shelf tail} {lappend names r_segment_$name c_body_$name}
    foreach name {zero shift cc co shelf divider cn} {lappend names c_each_$name}
    return $names
}

# whole elements from the measured segments and instances
proc swelt::loop::passives {measured buffer core} {
    dict with measured {}
    set halves [lindex [dict get $core divider] 2]
    set shelf_segments [lindex [dict get $core shelf_resistor] 2]
    return [dict create \
        r_shift [expr {$r_segment_shift * [lindex [dict get $buffer shift] 2]}] \
        r_zero [expr {$r_segment_zero * [lindex [dict get $buffer zero] 2]}] \
        c_zero [expr {$c_each_zero * [lindex [dict get $buffer zero_cap] 3]}] \
        c_shift [expr {$c_each_shift * [lindex [dict get $buffer shift_cap] 3]}] \
        r_divider [expr {2 * $r_segment_divider * $halves}] \
        c_divider_segment $c_body_divider \
        c_ff [expr {$c_each_divider * [lindex [dict get $core divider_cap] 3]}] \
        r_drop $r_segment_drop \
        r_tail $r_segment_tail \
        r_shelf_segment $r_segment_shelf \
        c_shelf_body $c_body_shelf \
        shelf_segments $shelf_segments \
        c_shelf [expr {$c_each_shelf * [lindex [dict get $core shelf_capacitor] 3]}] \
        cc [expr {$c_each_cc * [lindex [dict get $core cc] 3]}] \
        co [expr {$c_each_co * [lindex [dict get $core co] 3]}] \
        c_cn_each $c_each_cn]
}

# table point with gds taken geometrically between the two vds rows around it.
# The fold nodes sit near 0.1 V, at the knee of the sinks, where gds falls by a
# factor of five over one 55 mV step and a straight line between the rows
# overstates it.
proc swelt::loop::at {corner record vgs vds vsb} {
    set point [swelt::model::at $corner $record $vgs $vds $vsb]
    lassign [dict get $swelt::tables::grid vds] first last step
    set below [expr {$first + floor(($vds - $first) / $step + 1e-9) * $step}]
    set above [expr {$below + $step}]
    if {$vds - $below < 1e-9 || $above > $last + 1e-9} {return $point}
    set low [dict get [swelt::model::at $corner $record $vgs $below $vsb] gds]
    set high [dict get [swelt::model::at $corner $record $vgs $above $vsb] gds]
    if {$low <= 0 || $high <= 0} {return $point}
    set t [expr {($vds - $below) / $step}]
    dict set point gds [expr {$low * pow($high / $low, $t)}]
    return $point
}

# current of the tail's source, whose gate is the IBIAS diode and whose source
# sits on its resistor, by bisection on the current
proc swelt::loop::tail_source {corner record v_ibias r_tail v_drain} {
    set low 1e-9
    set high 50e-6
    for {set i 0} {$i < 60} {incr i} {
        set current [expr {sqrt($low * $high)}]
        set v_source [expr {$current * $r_tail}]
        if {$v_source >= $v_ibias} {
            set high $current
            continue
        }
        set vgs [swelt::model::vgs $corner $record $current [expr {$v_drain - $v_source}] $v_source]
        if {$vgs + $v_source > $v_ibias} {set high $current} else {set low $current}
    }
    return [expr {sqrt($low * $high)}]
}

# the tail's generator: the current of its source and the gate of the pfet diode that
# takes it, as {i_source v_tg}
proc swelt::loop::generator {corner records v_ibias r_tail vin} {
    set v_tg [expr {$vin - 1.0}]
    for {set i 0} {$i < 4} {incr i} {
        set i_source [tail_source $corner [dict get $records tail_source] $v_ibias $r_tail $v_tg]
        set v_tg [expr {$vin - [swelt::model::vgs $corner [dict get $records unit_p] $i_source [expr {$vin - $v_tg}] 0]}]
    }
    return [list $i_source $v_tg]
}

# The bias of the p common-gate devices: from VIN a resistor, then the pfet diode whose
# gate and drain are CP, then a unit sink from CP to VSS. Where the diode and the drop
# leave the sink less than its knee, as at ss_cold and the lowest VIN, the sink carries
# less than its unit, so CP is found by bisection on the balance of the branch, as {v_cp v_q}.
proc swelt::loop::p_bias {corner records v_ibias vin r_drop} {
    set low 0.001
    set high [expr {$vin - 0.001}]
    for {set i 0} {$i < 32} {incr i} {
        set v_cp [expr {($low + $high) / 2}]
        set i_cp [dict get [swelt::model::at $corner [dict get $records unit_n] $v_ibias $v_cp 0] id]
        set v_q [expr {$vin - $i_cp * $r_drop}]
        if {$v_q <= $v_cp} {
            set high $v_cp
            continue
        }
        set vsg [swelt::model::vgs $corner [dict get $records cascode_p_bias] $i_cp [expr {$v_q - $v_cp}] [expr {$vin - $v_q}]]
        if {$v_q - $vsg > $v_cp} {set low $v_cp} else {set high $v_cp}
    }
    return [list $v_cp $v_q]
}

# A fold node, as {v_x i}: the sinks under it carry their current at VDS v_x, less half
# the tail, and the n common-gate device above it, its gate on CN and its drain at v_drain,
# must carry the rest. Its VGS rises as its VDS falls near its knee, which a step of fixed
# point can swing across, so v_x is found by bisection on the balance, which falls as v_x
# rises. Where the sinks carry less than half the tail the node must rise, and where the
# tables reach no VGS for the current at that VDS it must fall.
proc swelt::loop::fold_node {corner records v_ibias v_cn v_drain i_half} {
    set low 0.0
    set high [expr {min($v_cn, $v_drain)}]
    for {set i 0} {$i < 32} {incr i} {
        set v_x [expr {($low + $high) / 2}]
        set current [expr {[dict get [swelt::model::at $corner [dict get $records sinks] $v_ibias $v_x 0] id] - $i_half}]
        if {$current <= 0} {
            set low $v_x
            continue
        }
        # a current that the tables do not reach at this VDS needs more VDS
        if {[catch {swelt::model::vgs $corner [dict get $records cascode_n] $current [expr {$v_drain - $v_x}] $v_x} vgs]} {
            set high $v_x
            continue
        }
        if {$v_cn - $vgs > $v_x} {set low $v_x} else {set high $v_x}
    }
    set v_x [expr {($low + $high) / 2}]
    return [list $v_x [expr {[dict get [swelt::model::at $corner [dict get $records sinks] $v_ibias $v_x 0] id] - $i_half}]]
}

# dc operating point of the regulator at a load and code. The buffer and the pass
# device come from swelt::model with the divider current added to the load. The
# amplifier is taken in balance: half the tail in each input device, and the
# sinks less that half in each common-gate device.
proc swelt::loop::operating_point {corner vin load code buffer pass core passives} {
    variable unit
    variable beta
    set r [records $core]
    set v_out [vout $code]
    set i_divider [expr {$v_out / [dict get $passives r_divider]}]

    # swelt::model takes VOUT from its namespace
    set swelt::model::vout $v_out
    set buffer_point [swelt::model::operating_point $corner $vin [expr {$load + $i_divider}] $buffer $pass $passives]
    set v_ea [dict get $buffer_point v_in]
    set v_gate [dict get $buffer_point v_gate]

    set v_ibias [swelt::model::diode $corner [dict get $r unit_n] $unit]
    set v_pb [swelt::model::diode $corner [dict get $r unit_p] $unit]
    set v_ref [expr {$beta * $v_out}]

    # tail: its source current, the pfet diode that takes it, and the mirror
    lassign [generator $corner $r $v_ibias [dict get $passives r_tail] $vin] i_source v_tg

    lassign [p_bias $corner $r $v_ibias $vin [dict get $passives r_drop]] v_cp v_q
    # The balance is found by steps of fixed point, each fold node moved once a step. Where
    # that fails, as when the common-gate device nears its knee and a step swings across it,
    # the steps are taken again with each fold node found by bisection, which is slower.
    foreach robust {0 1} {
        set v_t [expr {$v_ref + 0.6}]
        set v_x1 0.1
        set v_x2 0.1
        set v_cn 0.6
        set v_p1 [expr {$vin - 0.15}]
        set v_p2 $v_p1
        set v_n1 [expr {$vin - 1.0}]
        set failed [catch {
            for {set i 0} {$i < 12} {incr i} {
                set i_tail [dict get [swelt::model::at $corner [dict get $r tail] [expr {$vin - $v_tg}] [expr {$vin - $v_t}] 0] id]
                set i_half [expr {$i_tail / 2}]
                set v_t [expr {$v_ref + [swelt::model::vgs $corner [dict get $r pair] $i_half [expr {$v_t - $v_x2}] 0]}]

                set i_cn [dict get [swelt::model::at $corner [dict get $r unit_p] $v_pb [expr {$vin - $v_cn}] 0] id]
                set v_cn [swelt::model::vgs $corner [dict get $r cascode_n_bias] $i_cn $v_cn 0]

                if {$robust} {
                    lassign [fold_node $corner $r $v_ibias $v_cn $v_n1 $i_half] v_x1 i_1
                    lassign [fold_node $corner $r $v_ibias $v_cn $v_ea $i_half] v_x2 i_2
                } else {
                    set i_1 [expr {[dict get [swelt::model::at $corner [dict get $r sinks] $v_ibias $v_x1 0] id] - $i_half}]
                    set i_2 [expr {[dict get [swelt::model::at $corner [dict get $r sinks] $v_ibias $v_x2 0] id] - $i_half}]
                }
                if {$i_1 <= 0 || $i_2 <= 0} {error "$corner: the sinks carry less than the input devices"}
                if {!$robust} {
                    set v_x1 [expr {$v_cn - [swelt::model::vgs $corner [dict get $r cascode_n] $i_1 [expr {$v_n1 - $v_x1}] $v_x1]}]
                    set v_x2 [expr {$v_cn - [swelt::model::vgs $corner [dict get $r cascode_n] $i_2 [expr {$v_ea - $v_x2}] $v_x2]}]
                }
                if {$v_x1 <= 0.01 || $v_x2 <= 0.01} {
                    error "$corner: a fold node sits at [format %.3f [expr {min($v_x1, $v_x2)}]] V, too low for the sinks, with\
                        the amplifier output at [format %.3f $v_ea] V"
                }

                set v_p1 [expr {$v_cp + [swelt::model::vgs $corner [dict get $r cascode_p] $i_1 [expr {$v_p1 - $v_n1}] [expr {$vin - $v_p1}]]}]
                set v_p2 [expr {$v_cp + [swelt::model::vgs $corner [dict get $r cascode_p] $i_2 [expr {$v_p2 - $v_ea}] [expr {$vin - $v_p2}]]}]
                set v_n1 [expr {$vin - [swelt::model::vgs $corner [dict get $r mirror] $i_1 [expr {$vin - $v_p1}] 0]}]
                if {$v_p1 >= $vin || $v_p2 >= $vin} {error "$corner: the mirror load has no headroom under VIN"}
            }
        } message options]
        if {!$failed} break
        if {$robust} {return -options $options $message}
    }
    set op [dict create buffer_op $buffer_point]
    foreach name {vin load code v_out i_divider v_gate v_ea v_ibias v_pb v_tg i_source v_ref v_t v_cn v_x1 v_x2 v_cp v_q v_p1 v_p2 v_n1 i_tail i_half i_1 i_2} {
        dict set op $name [set $name]
    }
    return $op
}

# small-signal figures of the amplifier, the buffer and the pass device
proc swelt::loop::small_signal {corner op buffer pass core passives} {
    set r [records $core]
    dict with op {}

    set e1 [at $corner [dict get $r pair] [expr {$v_t - $v_ref}] [expr {$v_t - $v_x1}] 0]
    set e2 [at $corner [dict get $r pair] [expr {$v_t - $v_ref}] [expr {$v_t - $v_x2}] 0]
    set tail [at $corner [dict get $r tail] [expr {$vin - $v_tg}] [expr {$vin - $v_t}] 0]
    set sink1 [at $corner [dict get $r sinks] $v_ibias $v_x1 0]
    set sink2 [at $corner [dict get $r sinks] $v_ibias $v_x2 0]
    set cn1 [at $corner [dict get $r cascode_n] [expr {$v_cn - $v_x1}] [expr {$v_n1 - $v_x1}] $v_x1]
    set cn2 [at $corner [dict get $r cascode_n] [expr {$v_cn - $v_x2}] [expr {$v_ea - $v_x2}] $v_x2]
    set pm1 [at $corner [dict get $r mirror] [expr {$vin - $v_n1}] [expr {$vin - $v_p1}] 0]
    set pm2 [at $corner [dict get $r mirror] [expr {$vin - $v_n1}] [expr {$vin - $v_p2}] 0]
    set pc1 [at $corner [dict get $r cascode_p] [expr {$v_p1 - $v_cp}] [expr {$v_p1 - $v_n1}] [expr {$vin - $v_p1}]]
    set pc2 [at $corner [dict get $r cascode_p] [expr {$v_p2 - $v_cp}] [expr {$v_p2 - $v_ea}] [expr {$vin - $v_p2}]]

    # input pair driven at VFB alone: the current each side delivers per volt
    set gm1 [dict get $e1 gm]
    set gm2 [dict get $e2 gm]
    set g_tail [dict get $tail gds]
    set sum [expr {$gm1 + $gm2 + $g_tail}]
    set k_mirror_side [expr {$gm1 * ($gm2 + $g_tail) / $sum}]
    set k_output_side [expr {$gm1 * $gm2 / $sum}]

    set g_c1 [expr {[dict get $cn1 gm] + [dict get $cn1 gmb] + [dict get $cn1 gds]}]
    set g_c2 [expr {[dict get $cn2 gm] + [dict get $cn2 gmb] + [dict get $cn2 gds]}]
    set g_x1 [expr {[dict get $sink1 gds] + [dict get $e1 gds]}]
    set g_x2 [expr {[dict get $sink2 gds] + [dict get $e2 gds]}]
    set c_x1 [expr {[dict get $sink1 cdd] + [dict get $e1 cdd] + [dict get $cn1 css]}]
    set c_x2 [expr {[dict get $sink2 cdd] + [dict get $e2 cdd] + [dict get $cn2 css]}]
    set c_n1 [expr {[dict get $pm1 cgg] + [dict get $pm2 cgg] + [dict get $pc1 cdd] + [dict get $cn1 cdd]}]

    # the p cascode at EA, its source held by the mirror's output resistance
    set g_p [expr {[dict get $pc2 gds] * [dict get $pm2 gds] \
        / ([dict get $pc2 gm] + [dict get $pc2 gmb] + [dict get $pc2 gds] + [dict get $pm2 gds])}]

    # C_i,buf is the whole gate of the buffer's input device, an upper bound,
    # because its source and well follow the input
    set records [swelt::model::records $buffer $pass]
    set m1 [swelt::model::at $corner [dict get $records pair] \
        [expr {[dict get $buffer_op v_s] - $v_ea}] [expr {[dict get $buffer_op v_s] - [dict get $buffer_op v_a]}] 0]
    set c_ibuf [dict get $m1 cgg]
    set c_ea [expr {[dict get $passives co] + $c_ibuf + [dict get $cn2 cdd] + [dict get $pc2 cdd]}]

    # the tap carries half the gate of one input device, because the tail follows
    # VFB by half, and half the body of each of the two segments that meet there
    set c_tap [expr {[dict get $e1 cgg] / 2 + [dict get $passives c_divider_segment]}]

    set ss_buffer [swelt::model::small_signal $corner $buffer_op $buffer $pass]
    set shift_sink [swelt::model::at $corner [dict get $records unit_n] [dict get $buffer_op v_ibias] [dict get $buffer_op v_fb] 0]
    set pass_point [swelt::model::at $corner [dict get $records pass] [expr {$vin - $v_gate}] [expr {$vin - $v_out}] 0]

    set result [dict create buffer $ss_buffer passives $passives \
        k_mirror_side $k_mirror_side k_output_side $k_output_side \
        g_c1 $g_c1 g_c2 $g_c2 gds_c1 [dict get $cn1 gds] gds_c2 [dict get $cn2 gds] g_x1 $g_x1 g_x2 $g_x2 c_x1 $c_x1 c_x2 $c_x2 \
        gm_m1 [dict get $pm1 gm] gm_m2 [dict get $pm2 gm] c_n1 $c_n1 g_p $g_p \
        c_ibuf $c_ibuf c_ea $c_ea cc [dict get $passives cc] g_shift [dict get $shift_sink gds] \
        gm_pass [dict get $pass_point gm] gds_pass [dict get $pass_point gds] \
        r_divider [dict get $passives r_divider] c_ff [dict get $passives c_ff] c_tap $c_tap]
    return $result
}

# admittance of the shelf at EA: its resistor as a ladder of segments, each with
# half its body capacitance at either end, into the shelf capacitor
proc swelt::loop::shelf {passives w} {
    if {![dict exists $passives shelf_segments]} {return {0 0}}
    set r [dict get $passives r_shelf_segment]
    set c_half [expr {[dict get $passives c_shelf_body] / 2}]
    set y [list 0 [expr {$w * ([dict get $passives c_shelf] + $c_half)}]]
    for {set i 0} {$i < [dict get $passives shelf_segments]} {incr i} {
        set z [swelt::model::cadd [list $r 0] [swelt::model::cinv $y]]
        set y [swelt::model::cadd [swelt::model::cinv $z] [list 0 [expr {$w * $c_half}]]]
        if {$i < [dict get $passives shelf_segments] - 1} {
            set y [swelt::model::cadd $y [list 0 [expr {$w * $c_half}]]]
        }
    }
    return $y
}

# VFB per volt at VSENSE: each half of the divider, the upper one bypassed by C_ff
proc swelt::loop::tap {ss w} {
    dict with ss {}
    set half [expr {$r_divider / 2}]
    set y_top [list [expr {1.0 / $half}] [expr {$w * $c_ff}]]
    set y_bottom [list [expr {1.0 / $half}] [expr {$w * $c_tap}]]
    return [swelt::model::cmul $y_top [swelt::model::cinv [swelt::model::cadd $y_top $y_bottom]]]
}

# admittance at EA, the shelf included
proc swelt::loop::ea_admittance {ss w} {
    dict with ss {}

    # the n cascode loses its gain where Cc shorts its source
    set y_x2 [list $g_x2 [expr {$w * ($cc + $c_x2)}]]
    set y_n [swelt::model::cmul [list $gds_c2 0] [swelt::model::cmul $y_x2 [swelt::model::cinv [swelt::model::cadd $y_x2 [list $g_c2 0]]]]]
    return [swelt::model::cadd [swelt::model::cadd $y_n [list $g_p [expr {$w * $c_ea}]]] [shelf $passives $w]]
}

# factors of the loop gain at one frequency, the loop broken at VSENSE: EA per
# volt at VSENSE, the buffer from EA to GATE, and VOUT per volt at GATE
proc swelt::loop::factors {ss esr frequency} {
    variable pi
    variable c_load
    variable esl
    set w [expr {2 * $pi * $frequency}]
    set beta [tap $ss $w]
    set z_ea [swelt::model::cinv [ea_admittance $ss $w]]
    dict with ss {}

    # fold nodes: X2 carries Cc to the driven VSENSE, X1 leads to the mirror
    set y_x2 [list $g_x2 [expr {$w * ($cc + $c_x2)}]]
    set h_fold [swelt::model::cmul [list $g_c2 0] [swelt::model::cinv [swelt::model::cadd [list $g_c2 0] $y_x2]]]
    set h_x1 [swelt::model::cmul [list $g_c1 0] [swelt::model::cinv [list [expr {$g_c1 + $g_x1}] [expr {$w * $c_x1}]]]]
    set h_mirror [swelt::model::cmul [list $gm_m2 0] [swelt::model::cinv [list $gm_m1 [expr {$w * $c_n1}]]]]

    # current into EA per volt at VSENSE
    set mirror_side [swelt::model::cmul [swelt::model::cmul $beta [list $k_mirror_side 0]] [swelt::model::cmul $h_x1 $h_mirror]]
    set output_side [swelt::model::cmul [swelt::model::cadd [swelt::model::cmul $beta [list $k_output_side 0]] [list 0 [expr {$w * $cc}]]] $h_fold]
    set i_ea [swelt::model::cadd $mirror_side $output_side]

    # buffer transfer: the loops' share of the gate admittance, times the gain of
    # the level shift, whose current grows with FB through the gds of its sink
    set z_gate [swelt::model::gate_impedance $buffer $passives 0 $frequency]
    set h_buf [swelt::model::cadd {1 0} [swelt::model::cmul [list [expr {-[dict get $buffer g_out]}] \
        [expr {-$w * [dict get $buffer c_pass]}]] $z_gate]]
    set y_chain [list [expr {1.0 / [dict get $passives r_shift]}] [expr {$w * [dict get $passives c_shift]}]]
    set shift [swelt::model::cadd {1 0} [swelt::model::cmul [list $g_shift 0] [swelt::model::cinv $y_chain]]]
    set h_buf [swelt::model::cmul $h_buf $shift]

    set z_cap [list $esr [expr {$w * $esl - 1.0 / ($w * $c_load)}]]
    set y_out [swelt::model::cadd [list [expr {$gds_pass + 1.0 / $r_divider}] 0] [swelt::model::cinv $z_cap]]

    return [dict create amplifier [swelt::model::cmul $i_ea $z_ea] buffer $h_buf \
        output [swelt::model::cmul [list $gm_pass 0] [swelt::model::cinv $y_out]]]
}

proc swelt::loop::gain {ss esr frequency} {
    set parts [factors $ss $esr $frequency]
    return [swelt::model::cmul [swelt::model::cmul [dict get $parts amplifier] [dict get $parts buffer]] [dict get $parts output]]
}

proc swelt::loop::grid {} {
    variable start
    variable decades
    variable per_decade
    set frequencies {}
    for {set k 0} {$k <= $decades * $per_decade} {incr k} {
        lappend frequencies [expr {$start * pow(10, double($k) / $per_decade)}]
    }
    return $frequencies
}

# loop gain on the bench's grid, as {frequency re im} points
proc swelt::loop::sweep {ss esr} {
    set points {}
    foreach f [grid] {
        lappend points [list $f {*}[gain $ss $esr $f]]
    }
    return $points
}

# magnitude in dB and phase in degrees, the phase unwrapped from the first point
proc swelt::loop::bode {points} {
    set rows {}
    set previous {}
    foreach point $points {
        if {[llength $point] != 3} {error "a loop point needs frequency, real and imaginary part: '$point'"}
        lassign $point f re im
        foreach value $point {
            if {![string is double -strict $value] || $value != $value} {error "loop point '$point' holds '$value', not a number"}
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {error "the loop gain is zero at $f Hz"}
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $previous < -180} {set phase [expr {$phase + 360}]}
        }
        set previous $phase
        lappend rows [list $f [expr {20 * log10($magnitude)}] $phase]
    }
    return $rows
}

# unity-gain frequency, phase margin and gain at the first point, from rows of
# {frequency dB degrees}; the first fall through 0 dB counts, as in the bench
proc swelt::loop::margin {rows} {
    if {[llength $rows] < 2} {error "a loop gain needs at least two points, not [llength $rows]"}
    set previous {}
    foreach row $rows {
        if {[llength $row] != 3} {error "a loop row needs frequency, dB and degrees: '$row'"}
        foreach value $row {
            if {![string is double -strict $value] || $value != $value} {error "loop row '$row' holds '$value', not a number"}
        }
        lassign $row f db phase
        if {$previous ne ""} {
            lassign $previous f0 db0 phase0
            if {$f <= $f0} {error "the loop frequencies do not rise ($f Hz after $f0 Hz)"}
            if {$db0 >= 0 && $db < 0} {
                set t [expr {$db0 / ($db0 - $db)}]
                set f_u [expr {$f0 * pow($f / $f0, $t)}]
                set crossing [expr {$phase0 + $t * ($phase - $phase0)}]
                return [dict create f_u $f_u pm [expr {180 + $crossing}] dc_db [lindex $rows 0 1]]
            }
        }
        set previous $row
    }
    lassign [lindex $rows 0] first low
    lassign [lindex $rows end] last high
    error "the loop gain never falls through 0 dB between [format %.3g $first] Hz and [format %.3g $last] Hz\
        ([format %.1f $low] dB to [format %.1f $high] dB)"
}

# the point of least margin, from a dict of where -> margin in degrees
proc swelt::loop::worst {margins} {
    if {[dict size $margins] == 0} {error "no margins to pick from"}
    set least {}
    dict for {where value} $margins {
        if {![string is double -strict $value] || $value != $value} {error "$where: margin '$value' is not a number"}
        if {$least eq "" || $value < [lindex $least 1]} {set least [list $where $value]}
    }
    return $least
}

# predicted figures at one point
# output conductance of a common-gate device whose source node has conductance g_x to
# ground, with g_c its gm + gmb + gds
proc swelt::loop::cascode_conductance {gds g_x g_c} {
    return [expr {$gds * $g_x / ($g_x + $g_c)}]
}

proc swelt::loop::figures {ss esr} {
    variable pi
    variable beta
    variable c_load
    set p2 [ea_corner $ss]
    dict with ss {}
    set r_out [swelt::equations::r_out [expr {1.0 / $gds_pass}] [expr {$r_divider / 2}] [expr {$r_divider / 2}] Inf]
    set g_n [cascode_conductance $gds_c2 $g_x2 $g_c2]
    set ro_ea [expr {1.0 / ($g_n + $g_p)}]
    set gm_ea [expr {$k_mirror_side * $gm_m2 / $gm_m1 * $g_c1 / ($g_c1 + $g_x1) + $k_output_side * $g_c2 / ($g_c2 + $g_x2)}]
    set loop [margin [bode [sweep $ss $esr]]]
    return [dict create \
        p1 [swelt::equations::p1 $r_out $c_load] \
        p2 $p2 \
        p3 [swelt::model::p3 $buffer $passives] \
        zero [expr {$beta * $gm_ea / (2 * $pi * $cc)}] \
        fold [expr {($g_c2 + $g_x2) / (2 * $pi * ($cc + $c_x2))}] \
        f_u [dict get $loop f_u] pm [dict get $loop pm] dc_db [dict get $loop dc_db] \
        r_out $r_out ro_ea $ro_ea gm_ea $gm_ea ro_buf [swelt::model::robuf $buffer]]
}

# p2 as the poles deck measures it: the first frequency at which the impedance
# at EA falls 3 dB below its value at 1 Hz. With the shelf this is the pole of
# r_o,ea and the shelf capacitor, which equation (2) gives with that capacitor
# in place of C_i,buf.
proc swelt::loop::ea_corner {ss} {
    set magnitude [list apply {{ss f} {
        swelt::model::cabs [swelt::model::cinv [swelt::loop::ea_admittance $ss [expr {2 * acos(-1) * $f}]]]
    }} $ss]
    return [swelt::model::corner $magnitude 1.0 1e12 "the impedance at EA" "1 THz"]
}

# benches/stability.sp with the corner's models, the cells by absolute path and
# the point's parameters, writing its loop gain to loop.txt in the run folder
proc swelt::loop::stability_deck {root corner load code esr {cells {}} {path {}}} {
    if {$cells eq ""} {set cells [file join $root cells]}
    if {$path eq ""} {set path [file join $root benches stability.sp]}
    if {![file exists $path]} {error "no bench $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set count [regsub -line {^\.lib .*$} $text [string map {\\ \\\\ & \\&} [string trimright [swelt::predict::header $corner]]] text]
    if {$count != 1} {error "$path must hold exactly one .lib line"}
    foreach cell {ldo_buffer ldo_pass ldo_core} {
        set count [regsub -line "^\\.include \\S*$cell\\.spice$" $text ".include [file join $cells $cell.spice]" text]
        if {$count != 1} {error "$path must include $cell.spice once"}
    }
    foreach {name value} [list vdd [dict get $corner vdd] load_ma $load code $code esr_mohm $esr] {
        if {![regsub -line "^(\\.param .*)\\m$name=\\S+" $text "\\1$name=$value" text]} {
            error "$path has no .param line with $name"
        }
    }
    if {[regsub -line {^\.endc$} $text "set wr_singlescale\nwrdata loop.txt loop_db loop_deg\n.endc" text] != 1} {
        error "$path must hold exactly one .endc line"
    }
    return $text
}

# The stability bench with its probe replaced by 1e9 H from VOUT to VSENSE and
# 1 F from VSENSE to ground, so the loop is closed at dc and open in the ac runs.
# A follower of VOUT driving VSENSE is no substitute, because it feeds the divider
# itself, and at 0 mA VOUT then floats up to VIN.
# One ac current at a time is injected into EA and into GATE. p2_hz is the
# first frequency at which |v(EA)| falls 3 dB below its value at 1 Hz, p3_hz
# the same for |v(GATE)| against its value at 10 Hz, as in the buffer bench.
proc swelt::loop::poles_deck {root corner load code esr {cells {}} {path {}}} {
    set text [stability_deck $root $corner $load $code $esr $cells $path]
    set probes 0
    set core 0
    set body [split [string range $text 0 [string first .control $text]-1] \n]
    set lines [list "* p2 and p3 of ldo_core, written by tool/swelt loop from benches/stability.sp"]
    foreach line [lrange $body 1 end] {
        if {[regexp {^[vi]probe\s} $line]} {
            incr probes
            continue
        }
        if {[regexp -nocase {^\*.*probe} $line]} continue
        if {[regexp {^xcore\s} $line]} {incr core}
        lappend lines $line
    }
    if {$probes != 2} {error "the stability bench must hold the probe as exactly vprobe and iprobe"}
    if {$core != 1} {error "the stability bench must hold ldo_core as xcore"}
    lappend lines ".param inject_ea=1 inject_gate=0" \
        "lbreak vout sense 1e9" "cbreak sense 0 1" \
        "iinject_ea 0 xcore.ea dc 0 ac {inject_ea}" "iinject_gate 0 xcore.gate dc 0 ac {inject_gate}" "" \
        ".control" "set num_threads=1" "op" "let vout_v=v(vout)" "echo \"vout_v = \$&vout_v\"" "ac dec 40 1 1e9" \
        "let z_ea=mag(v(xcore.ea))" "meas ac ro_ea_ohm find z_ea at=1" \
        "let ea_corner=ro_ea_ohm/sqrt(2)" "meas ac p2_hz when z_ea=ea_corner fall=1" \
        "alterparam inject_ea=0" "alterparam inject_gate=1" "reset" "ac dec 40 1 1e9" \
        "let z_gate=mag(v(xcore.gate))" "meas ac ro_buf_ohm find z_gate at=10" \
        "let gate_corner=ro_buf_ohm/sqrt(2)" "meas ac p3_hz when z_gate=gate_corner fall=1" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# rows of {frequency dB degrees} written by wrdata
proc swelt::loop::read_curve {path} {
    if {![file exists $path]} {error "no loop gain in $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {error "$path:$number: [llength $fields] columns where frequency, dB and degrees are expected"}
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field} {error "$path:$number: '$field' is not a number"}
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {error "$path holds [llength $rows] rows of loop gain"}
    return $rows
}

# predicted against simulated margin, a difference beyond the tolerance either way fails
proc swelt::loop::compare_margin {predicted measured tolerance} {
    foreach {name value} [list predicted $predicted simulated $measured tolerance $tolerance] {
        if {![string is double -strict $value] || $value != $value} {error "the $name margin '$value' is not a number"}
    }
    if {$tolerance <= 0} {error "the margin tolerance must be above 0 degrees, not $tolerance"}
    set difference [expr {$measured - $predicted}]
    return [list $difference [expr {abs($difference) <= $tolerance ? "pass" : "fail"}]]
}

# the poles deck must settle where the stability bench settled
proc swelt::loop::same_point {bench poles} {
    foreach value [list $bench $poles] {
        if {![string is double -strict $value] || $value != $value} {error "VOUT '$value' is not a number"}
    }
    if {abs($bench - $poles) > 0.01} {
        error "the poles deck settled at VOUT = [format %.4f $poles] V where the stability bench settled at [format %.4f $bench] V"
    }
}

proc swelt::loop::bench_figures {text} {
    return [swelt::predict::figures $text {vout_v pm_deg ugf_hz dc_gain_db}]
}

proc swelt::loop::pole_figures {text} {
    return [swelt::predict::figures $text {vout_v p2_hz p3_hz}]
}

# p2 and p3 by ratio and the margin by difference, each as
# {where figure predicted simulated ratio-or-difference verdict}
proc swelt::loop::check {where predicted bench poles} {
    variable ratio
    variable degrees
    same_point [dict get $bench vout_v] [dict get $poles vout_v]
    set rows [swelt::predict::compare [list \
        [list $where p2_hz [dict get $predicted p2] [dict get $poles p2_hz]] \
        [list $where p3_hz [dict get $predicted p3] [dict get $poles p3_hz]]] $ratio]
    lassign [compare_margin [dict get $predicted pm] [dict get $bench pm_deg] $degrees] difference verdict
    lappend rows [list $where pm_deg [dict get $predicted pm] [dict get $bench pm_deg] $difference $verdict]
    return $rows
}
