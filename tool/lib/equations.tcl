package provide swelt::equations 1.0

namespace eval swelt::equations {
    namespace export r_out p1 p2 p3 loop1_conductance loop2_conductance robuf_dual \
        follower_ro super_follower_ro super_follower_ro_exact vg_min vg_max \
        pass_drive pass_wake pass_leakage pass_width worst

    variable pi [expr {acos(-1)}]

    # headroom stack of the pass gate, in V
    variable amplifier_floor 0.10
    variable ceiling_drop 0.4
    variable vg_min_limit 0.6
    variable vg_max_margin 0.05

    # pass device conditions, currents in A
    variable conditions {
        drive {corner ss_cold vin 1.62 vg 0.55 vsd 0.15 limit 5.5e-3 sense min}
        wake {corner ss_cold vin 1.62 vg 0.55 vsd 0.42 limit 23.4e-3 sense min}
        leakage {corner ff_hot vin 1.98 vsg 0.05 vsd 1.18 limit 2e-6 sense max}
    }
}

# argument checks, reported under the name of the calling proc
proc swelt::equations::require {kind args} {
    set caller [namespace tail [lindex [info level -1] 0]]
    foreach {name value} $args {
        if {![string is double -strict $value] || $value != $value} {
            error "$caller: $name is not a number: '$value'"
        }
        switch -- $kind {
            number {}
            nonnegative {
                if {$value < 0} {error "$caller: $name must not be negative, not $value"}
            }
            positive {
                if {$value <= 0} {error "$caller: $name must be greater than zero, not $value"}
            }
            default {error "require: unknown kind '$kind'"}
        }
    }
}

# figure against a limit; a "min" limit is a floor, a "max" limit a ceiling
proc swelt::equations::judge {figure limit sense} {
    switch -- $sense {
        min {set ok [expr {$figure >= $limit}]}
        max {set ok [expr {$figure <= $limit}]}
        default {error "judge: sense must be min or max, not '$sense'"}
    }
    return [dict create figure $figure limit $limit sense $sense \
        verdict [expr {$ok ? "pass" : "fail"}]]
}

# output resistance at VOUT; an open branch may be given as Inf
proc swelt::equations::r_out {ro_mp r_fb1 r_fb2 r_load} {
    require positive r_o,mp $ro_mp R_load $r_load
    require nonnegative R_FB1 $r_fb1 R_FB2 $r_fb2
    set divider [expr {$r_fb1 + $r_fb2}]
    if {$divider == 0} {error "r_out: R_FB1 + R_FB2 must be greater than zero"}
    set conductance [expr {1.0 / $ro_mp + 1.0 / $divider + 1.0 / $r_load}]
    if {$conductance == 0} {error "r_out: every branch at VOUT is open"}
    return [expr {1.0 / $conductance}]
}

# equation (1), VOUT
proc swelt::equations::p1 {r_out c_load} {
    variable pi
    require positive R_OUT $r_out C_L $c_load
    return [expr {1.0 / (2 * $pi * $r_out * $c_load)}]
}

# equation (2), error amplifier output
proc swelt::equations::p2 {ro_ea c_ibuf} {
    variable pi
    require positive r_o,ea $ro_ea C_i,buf $c_ibuf
    return [expr {1.0 / (2 * $pi * $ro_ea * $c_ibuf)}]
}

# equation (3), pass gate
proc swelt::equations::p3 {ro_buf c_pass} {
    variable pi
    require positive r_o,buf $ro_buf C_P $c_pass
    return [expr {1.0 / (2 * $pi * $ro_buf * $c_pass)}]
}

# equation (4), first term: loop M1-M2
proc swelt::equations::loop1_conductance {gm1 gm2 ro1} {
    require nonnegative gm1 $gm1 gm2 $gm2 ro1 $ro1
    return [expr {$gm1 * $gm2 * $ro1}]
}

# equation (4), second term: loop M1-M3-M4
proc swelt::equations::loop2_conductance {gm1 gm3 gm4 ro1 ro2} {
    require nonnegative gm1 $gm1 gm3 $gm3 gm4 $gm4 ro1 $ro1 ro2 $ro2
    return [expr {$gm1 * $gm3 * $gm4 * $ro1 * $ro2}]
}

# equation (4), dual-loop buffer
proc swelt::equations::robuf_dual {gm1 gm2 ro1 gm3 gm4 ro2} {
    require nonnegative gm1 $gm1 gm2 $gm2 ro1 $ro1 gm3 $gm3 gm4 $gm4 ro2 $ro2
    set loop1 [loop1_conductance $gm1 $gm2 $ro1]
    set loop2 [loop2_conductance $gm1 $gm3 $gm4 $ro1 $ro2]
    if {$loop1 + $loop2 == 0} {error "robuf_dual: both loop terms are zero"}
    return [expr {1.0 / ($loop1 + $loop2)}]
}

# plain source follower; gmb1 is zero with the well tied to the source
proc swelt::equations::follower_ro {gm1 gmb1 gds1} {
    require nonnegative gm1 $gm1 gmb1 $gmb1 gds1 $gds1
    set conductance [expr {$gm1 + $gmb1 + $gds1}]
    if {$conductance == 0} {error "follower_ro: gm1 + gmb1 + gds1 is zero"}
    return [expr {1.0 / $conductance}]
}

# super source follower, one shunt loop M1-M3. This is the first-order form of
# the paper, which the buffer comparison uses. super_follower_ro_exact keeps the
# terms that the first-order form drops.
proc swelt::equations::super_follower_ro {gm1 gm3 ro1} {
    require nonnegative gm1 $gm1 gm3 $gm3 ro1 $ro1
    set conductance [expr {$gm1 * $gm3 * $ro1}]
    if {$conductance == 0} {error "super_follower_ro: gm1 gm3 ro1 is zero"}
    return [expr {1.0 / $conductance}]
}

# Small-signal output resistance of the super source follower with the input
# held. The drain node X of M1 sees ro1 to the output and r_x (the bias source
# of M1, Inf when ideal) to ground, and M3 has its gate on X and its drain on
# the output. Current balance at X and at the output gives
#   1/r_o = (gm3 + 1/r_x) (gm1 + gmb1 + 1/ro1) / (1/ro1 + 1/r_x) + 1/ro3
# which is gm1 gm3 ro1 + gm3 + 1/ro3 with gmb1 = 0 and an ideal bias source.
# A bias source pushed into triode (small r_x) takes the loop gain away.
proc swelt::equations::super_follower_ro_exact {gm1 gmb1 ro1 gm3 ro3 r_x} {
    require nonnegative gm1 $gm1 gmb1 $gmb1 gm3 $gm3
    require positive ro1 $ro1 ro3 $ro3 r_x $r_x
    set g1 [expr {1.0 / $ro1}]
    set gx [expr {1.0 / $r_x}]
    if {$g1 + $gx == 0} {error "super_follower_ro_exact: ro1 and r_x are both infinite"}
    set conductance [expr {($gm3 + $gx) * ($gm1 + $gmb1 + $g1) / ($g1 + $gx) + 1.0 / $ro3}]
    if {$conductance == 0} {error "super_follower_ro_exact: the output conductance is zero"}
    return [expr {1.0 / $conductance}]
}

# Lowest pass gate: the amplifier's floor plus the buffer's shift at ss_cold and
# VIN 1.62 V. The shift is the VSG of M1 for a follower and I R for the
# level-shifted buffer.
proc swelt::equations::vg_min {shift {floor {}}} {
    variable amplifier_floor
    variable vg_min_limit
    if {$floor eq ""} {set floor $amplifier_floor}
    require number shift $shift floor $floor
    return [judge [expr {$floor + $shift}] $vg_min_limit max]
}

# highest pass gate: the amplifier's ceiling plus the shift at ff_hot
proc swelt::equations::vg_max {shift {vin 1.98} {drop {}}} {
    variable ceiling_drop
    variable vg_max_margin
    if {$drop eq ""} {set drop $ceiling_drop}
    require number shift $shift
    require positive VIN $vin
    require nonnegative drop $drop
    return [judge [expr {$vin - $drop + $shift}] [expr {$vin - $vg_max_margin}] min]
}

proc swelt::equations::condition {name figure} {
    variable conditions
    set condition [dict get $conditions $name]
    return [judge $figure [dict get $condition limit] [dict get $condition sense]]
}

# pass device conditions: current per um of width in A/um, width in um
proc swelt::equations::pass_drive {per_um width} {
    require nonnegative "drive current per um" $per_um
    require positive width $width
    return [condition drive [expr {$per_um * $width}]]
}

proc swelt::equations::pass_wake {per_um width} {
    require nonnegative "wake current per um" $per_um
    require positive width $width
    return [condition wake [expr {$per_um * $width}]]
}

proc swelt::equations::pass_leakage {per_um width} {
    require nonnegative "leakage per um" $per_um
    require positive width $width
    return [condition leakage [expr {$per_um * $width}]]
}

# least width in um that meets drive and wake
proc swelt::equations::pass_width {drive_per_um wake_per_um} {
    variable conditions
    require positive "drive current per um" $drive_per_um "wake current per um" $wake_per_um
    set drive [expr {[dict get $conditions drive limit] / $drive_per_um}]
    set wake [expr {[dict get $conditions wake limit] / $wake_per_um}]
    return [expr {max($drive, $wake)}]
}

# Worst corner of a figure, as {corner value}: the least value for a "min"
# limit, the greatest for a "max" limit. A tie goes to the first corner.
proc swelt::equations::worst {values sense} {
    if {$sense ni {min max}} {error "worst: sense must be min or max, not '$sense'"}
    if {[catch {dict size $values} count]} {error "worst: not a dict of corner and value: '$values'"}
    if {$count == 0} {error "worst: no corners"}
    set pick {}
    dict for {corner value} $values {
        require number $corner $value
        if {$pick eq ""
            || ($sense eq "min" && $value < [lindex $pick 1])
            || ($sense eq "max" && $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    return $pick
}
