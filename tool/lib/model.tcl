package provide swelt::model 1.0
package require swelt::tables
package require swelt::equations

namespace eval swelt::model {
    variable pi [expr {acos(-1)}]
    variable unit 1e-6
    variable vout 1.2
}

proc swelt::model::sizes {root file name} {
    set path [file join $root spec $file.tcl]
    if {![file exists $path]} {error "no sizes in $path"}
    set $name {}
    source $path
    return [set $name]
}

# device record {device width length}, the width summed over repeated instances
proc swelt::model::device {sizes key {count 1}} {
    if {![dict exists $sizes $key]} {error "the sizes have no $key"}
    lassign [dict get $sizes $key] device width length
    return [list [swelt::tables::table_name $device $width] [expr {$width * $count}] $length]
}

proc swelt::model::at {corner record vgs vds vsb} {
    lassign $record device width length
    return [swelt::tables::lookup $corner $device $length $width $vgs $vds $vsb]
}

proc swelt::model::vgs {corner record current vds vsb} {
    lassign $record device width length
    return [swelt::tables::vgs_at $corner $device $length $width $current $vds $vsb]
}

proc swelt::model::diode {corner record current} {
    set v 0.6
    for {set i 0} {$i < 6} {incr i} {
        set v [vgs $corner $record $current $v 0]
    }
    return $v
}

proc swelt::model::records {buffer pass} {
    set r [dict create]
    dict set r unit_n [device $buffer unit_n]
    dict set r unit_p [device $buffer unit_p]
    dict set r cascode_bias [device $buffer cascode_bias]
    dict set r pair [device $buffer pair]
    dict set r cascode [device $buffer cascode]
    dict set r diode [device $buffer loop1_diode]
    dict set r pulldown [device $buffer pulldown [lindex [dict get $buffer pulldown] 3]]
    dict set r pullup [device $buffer pullup]
    dict set r switch [list pfet_01v8 {*}[dict get $buffer switch_small]]
    # the pass device from the table of its own finger width
    dict set r pass [list [dict get $pass device]/[dict get $pass finger_width] \
        [expr {[dict get $pass fingers] * [dict get $pass finger_width]}] [dict get $pass length]]
    return $r
}

# dc operating point of the buffer driving the pass device at the load current.
# The unit mirrors carry 1 uA, the second loop holds the current of its load at Y,
# both cascode pairs see the same gate and source and so split the fold evenly,
# and the pair gives M1 what the sinks take beyond the two branches.
proc swelt::model::operating_point {corner vin load buffer pass passives} {
    variable unit
    variable vout
    set r [records $buffer $pass]
    set cascodes [lindex [dict get $buffer cascode] 3]

    set v_ibias [diode $corner [dict get $r unit_n] $unit]
    set v_pb [diode $corner [dict get $r unit_p] $unit]
    set i_cb [dict get [at $corner [dict get $r unit_p] $v_pb [expr {$vin - 0.5}] 0] id]
    set v_cg [diode $corner [dict get $r cascode_bias] $i_cb]
    set vsg_pass [vgs $corner [dict get $r pass] $load [expr {$vin - $vout}] 0]
    set v_gate [expr {$vin - $vsg_pass}]

    set v_a 0.1
    set v_d 0.6
    set v_y [expr {$vin - 0.8}]
    set v_s [expr {$vin - 0.6}]
    set v_fb [expr {$v_gate - 0.4}]
    for {set i 0} {$i < 10} {incr i} {
        set leak [dict get [at $corner [dict get $r switch] 0 [expr {$vin - $v_y}] 0] id]
        set i_y [expr {[dict get $buffer loop2_units] \
            * [dict get [at $corner [dict get $r unit_p] $v_pb [expr {$vin - $v_y}] 0] id] - $leak}]
        if {$i_y <= 0} {error "$corner: the switch at Y leaks more than the load of the second loop"}
        set vgs_cg [vgs $corner [dict get $r cascode] [expr {$i_y / $cascodes}] [expr {$v_y - $v_a}] $v_a]
        set v_a [expr {$v_cg - $vgs_cg}]
        if {$v_a <= 0.01} {error "$corner: the fold node sits at [format %.3f $v_a] V, too low for the sinks"}

        set i_sink [expr {[dict get $buffer fold_units] * [dict get [at $corner [dict get $r unit_n] $v_ibias $v_a 0] id]}]
        set i_1 [expr {$i_sink - 2 * $i_y}]
        set i_tail [expr {[dict get $buffer tail_units] \
            * [dict get [at $corner [dict get $r unit_p] $v_pb [expr {$vin - $v_s}] 0] id]}]
        set i_1b [expr {$i_tail - $i_1}]
        if {$i_1 <= 0 || $i_1b <= 0} {
            error "$corner: the pair is out of balance (M1 [format %.3g $i_1] A, M1b [format %.3g $i_1b] A)"
        }

        set i_r [dict get [at $corner [dict get $r unit_n] $v_ibias $v_fb 0] id]
        set v_fb [expr {$v_gate - $i_r * [dict get $passives r_shift]}]
        set v_s [expr {$v_fb + [vgs $corner [dict get $r pair] $i_1b $v_fb 0]}]
        set v_in [expr {$v_s - [vgs $corner [dict get $r pair] $i_1 [expr {$v_s - $v_a}] 0]}]

        set i_d [expr {[dict get $buffer loop1_units] \
            * [dict get [at $corner [dict get $r unit_p] $v_pb [expr {$vin - $v_d}] 0] id] - $i_y}]
        if {$i_d <= 0} {error "$corner: the first loop's diode carries no current"}
        set v_d [vgs $corner [dict get $r diode] $i_d $v_d 0]
        set i_2 [dict get [at $corner [dict get $r pulldown] $v_d $v_gate 0] id]
        set i_4 [expr {$i_2 + $i_r}]
        set v_y [expr {$vin - [vgs $corner [dict get $r pullup] $i_4 [expr {$vin - $v_gate}] 0]}]
    }
    foreach name {vin load v_ibias v_pb v_cg v_gate v_a v_d v_y v_s v_fb v_in i_y i_sink i_1 i_1b i_tail i_r i_d i_2 i_4 vgs_cg} {
        dict set op $name [set $name]
    }
    return $op
}

# small-signal figures at the operating point, mapped onto equation (4):
# gm1 is the pair's transconductance from FB_GATE into the fold, ro1 the
# transresistance from that current to the pull-down's gate, gm3 the current
# gain into Y per volt at that gate, ro2 the resistance at Y
proc swelt::model::small_signal {corner op buffer pass} {
    variable vout
    set r [records $buffer $pass]
    dict with op {}
    set cascodes [lindex [dict get $buffer cascode] 3]
    set unit_p [dict get $r unit_p]
    set unit_n [dict get $r unit_n]

    set m1 [at $corner [dict get $r pair] [expr {$v_s - $v_in}] [expr {$v_s - $v_a}] 0]
    set m1b [at $corner [dict get $r pair] [expr {$v_s - $v_fb}] $v_s 0]
    set tail [at $corner $unit_p $v_pb [expr {$vin - $v_s}] 0]
    set g_tail [expr {[dict get $buffer tail_units] * [dict get $tail gds]}]
    set gp [expr {[dict get $m1 gm] * [dict get $m1b gm] / ([dict get $m1 gm] + [dict get $m1b gm] + $g_tail)}]

    set cd [at $corner [dict get $r cascode] $vgs_cg [expr {$v_d - $v_a}] $v_a]
    set cy [at $corner [dict get $r cascode] $vgs_cg [expr {$v_y - $v_a}] $v_a]
    set g_cd [expr {$cascodes * ([dict get $cd gm] + [dict get $cd gmb])}]
    set g_cy [expr {$cascodes * ([dict get $cy gm] + [dict get $cy gmb])}]
    set sink [at $corner $unit_n $v_ibias $v_a 0]
    set g_sink [expr {[dict get $buffer fold_units] * [dict get $sink gds] + [dict get $m1 gds]}]
    set total [expr {$g_cd + $g_cy + $g_sink}]
    set share_d [expr {$g_cd / $total}]
    set share_y [expr {$g_cy / $total}]

    set load_d [at $corner $unit_p $v_pb [expr {$vin - $v_d}] 0]
    set diode [at $corner [dict get $r diode] $v_d $v_d 0]
    set g_d [expr {[dict get $diode gm] + [dict get $diode gds] + [dict get $buffer loop1_units] * [dict get $load_d gds]}]
    set m2 [at $corner [dict get $r pulldown] $v_d $v_gate 0]

    set load_y [at $corner $unit_p $v_pb [expr {$vin - $v_y}] 0]
    set switch [at $corner [dict get $r switch] 0 [expr {$vin - $v_y}] 0]
    set source_r [expr {1.0 / ($g_cd + $g_sink)}]
    set ro3 [expr {1.0 / ($cascodes * [dict get $cy gds])}]
    set r_cascode [expr {$ro3 * (1 + $g_cy * $source_r) + $source_r}]
    set r_y [expr {1.0 / ([dict get $buffer loop2_units] * [dict get $load_y gds] + [dict get $switch gds] + 1.0 / $r_cascode)}]
    set m4 [at $corner [dict get $r pullup] [expr {$vin - $v_y}] [expr {$vin - $v_gate}] 0]

    set shift_sink [at $corner $unit_n $v_ibias $v_fb 0]
    set g_out [expr {[dict get $m2 gds] + [dict get $m4 gds] + [dict get $shift_sink gds]}]

    set pass_point [at $corner [dict get $r pass] [expr {$vin - $v_gate}] [expr {$vin - $vout}] 0]

    set ss [dict create gm1 $gp gm2 [dict get $m2 gm] ro1 [expr {$share_d / $g_d}] \
        gm3 [expr {$share_y * $g_d / $share_d}] gm4 [dict get $m4 gm] ro2 $r_y g_out $g_out \
        g_d $g_d c_d [expr {[dict get $diode cgg] + [dict get $m2 cgg]}] \
        c_y [expr {[dict get $m4 cgg] + [dict get $load_y cdd] + [dict get $switch cdd]}] \
        c_pass [dict get $pass_point cgg]]
    return $ss
}

proc swelt::model::robuf {ss} {
    dict with ss {}
    set r [swelt::equations::robuf_dual $gm1 $gm2 $ro1 $gm3 $gm4 $ro2]
    return [expr {1.0 / (1.0 / $r + $g_out)}]
}

# complex numbers as {re im}
proc swelt::model::cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc swelt::model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc swelt::model::cinv {a} {
    lassign $a ar ai
    set m [expr {$ar * $ar + $ai * $ai}]
    list [expr {$ar / $m}] [expr {-$ai / $m}]
}
proc swelt::model::cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}

# impedance of the pass gate node: the buffer's two loops, with the poles of
# nodes D and Y and the zero of the chain at Y, in parallel with C_P
proc swelt::model::gate_impedance {ss passives c_extra frequency} {
    variable pi
    dict with ss {}
    set w [expr {2 * $pi * $frequency}]
    set y_d [list $g_d [expr {$w * $c_d}]]
    set zero_branch [cadd [list [dict get $passives r_zero] 0] [cinv [list 0 [expr {$w * [dict get $passives c_zero]}]]]]
    set y_y [cadd [list [expr {1.0 / $ro2}] [expr {$w * $c_y}]] [cinv $zero_branch]]
    # loop 1: gm1 ro1 gm2 at dc, ro1 = share / g_d
    set share_d [expr {$ro1 * $g_d}]
    set loop1 [cmul [list [expr {$gm1 * $share_d * $gm2}] 0] [cinv $y_d]]
    set share_y [expr {$gm3 * $ro1}]
    set loop2 [cmul [list [expr {$gm1 * $share_y * $gm4}] 0] [cinv $y_y]]
    set admittance [cadd [cadd $loop1 $loop2] [list $g_out [expr {$w * ($c_pass + $c_extra)}]]]
    return [cinv $admittance]
}

# first frequency above start at which a magnitude, a command prefix that takes the
# frequency, falls 3 dB below its value at start, at 40 points a decade up to last
proc swelt::model::corner {magnitude start last what reach} {
    set low [{*}$magnitude $start]
    set target [expr {$low / sqrt(2)}]
    set previous $start
    set previous_z $low
    set steps [expr {round(40 * log10($last / $start))}]
    for {set k 1} {$k <= $steps} {incr k} {
        set f [expr {$start * pow(10, $k / 40.0)}]
        set z [{*}$magnitude $f]
        if {$z < $target} {
            set fraction [expr {($previous_z - $target) / ($previous_z - $z)}]
            return [expr {$previous * pow($f / $previous, $fraction)}]
        }
        set previous $f
        set previous_z $z
    }
    error "$what never falls 3 dB below [format %.4g $low] Ohm up to $reach"
}

# first frequency where the gate impedance falls 3 dB below its value at 10 Hz
proc swelt::model::p3 {ss passives {c_extra 0}} {
    set magnitude [list apply {{ss passives c_extra f} {
        swelt::model::cabs [swelt::model::gate_impedance $ss $passives $c_extra $f]
    }} $ss $passives $c_extra]
    return [corner $magnitude 10.0 1e9 "the gate impedance" "1 GHz"]
}

# where a rising function, a command prefix that takes the variable, reaches a target:
# bisection between low and high in a fixed count of steps
proc swelt::model::bisect {function target low high steps} {
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$function $middle] < $target} {set low $middle} else {set high $middle}
    }
    return [expr {($low + $high) / 2}]
}
