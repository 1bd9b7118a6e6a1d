#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
lappend auto_path [file join $top tool lib]
package require swelt::coresize
set scratch [file join $top build tests coresize]
file delete -force $scratch
file mkdir $scratch
set limits [file join $top signoff ldo.limits.toml]
set choices [file join $top spec regulator.tcl]

proc variant {source name old new} {
    set text [swelt::ngspice::read_text $source]
    if {[string first $old $text] < 0} {error "'$old' is not in $source"}
    set path [file join $::scratch $name]
    swelt::ngspice::write_text $path [string map [list $old $new] $text]
    return $path
}

# choices
test choices-read {the core's choices and budgets are read} -body {
    set core [swelt::coresize::choices [swelt::size::regulator $choices]]
    list [dict get $core margin] [dict get $core pair] [dict get $core divider]
} -result {55 {pfet_01v8_lvt 48 20 4} {res_high_po_2p85 2}}

test choices-missing-key {a core section without one of its keys fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices nokey.tcl "    shelf_capacitor {cap_mim_m3_2 30 30 16}\n" ""]]
} -returnCodes error -result {section core has no shelf_capacitor}

test choices-fraction {a load fraction above one fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices fraction.tcl "0.4 1\}" "0.4 1.5\}"]]
} -returnCodes error -result {section core: load fraction '1.5' is not between 0 and 1}

test choices-override-cc {the override of Cc replaces the tool's count} -body {
    lrange [lindex [swelt::size::choose [swelt::size::regulator $choices] core.cc 7] 1] 0 2
} -result {core.cc 7 8}

# Cc count from margins
proc margins {args} {
    set results {}
    foreach {count loaded} $args {dict set results $count [dict create loaded [list $loaded {tt 1 0}]]}
    return $results
}

test best-count-orders {the greatest loaded margin wins in either order of the counts} -body {
    list [swelt::coresize::best_count [margins 7 64.3 8 63.2]] [swelt::coresize::best_count [margins 8 63.2 7 64.3]]
} -result {7 7}

test best-count-tie {a tie goes to the smaller count} -body {
    list [swelt::coresize::best_count [margins 9 61.0 8 61.0]] [swelt::coresize::best_count [margins 8 61.0 9 61.0]]
} -result {8 8}

test best-count-garbled {a margin that is not a number fails} -body {
    swelt::coresize::best_count [margins 8 nan]
} -returnCodes error -result {Cc count 8: margin 'nan' is not a number}

test best-count-empty {no counts fail} -body {
    swelt::coresize::best_count {}
} -returnCodes error -result {no Cc counts to choose from}

# load regulation
proc rows {args} {
    lmap {corner value} $args {dict create corner $corner code 31 swing 0.3 gain 200 load_regulation $value}
}

test regulation-inside {a worst VOUT change just under the limit passes, in either order} -body {
    list [dict get [swelt::coresize::check_regulation [rows tt 2e-3 ss_cold 4.999e-3] 5e-3] corner] \
        [dict get [swelt::coresize::check_regulation [rows ss_cold 4.999e-3 tt 2e-3] 5e-3] corner]
} -result {ss_cold ss_cold}

test regulation-outside {a worst VOUT change just over the limit names the row} -body {
    swelt::coresize::check_regulation [rows tt 2e-3 ss_cold 5.001e-3] 5e-3
} -returnCodes error -match glob -result {*at ss_cold moves VOUT by 5 mV*so row load_regulation binds and the topology cannot meet it}

test regulation-limit {the limit is read from the load_regulation row} -body {
    swelt::coresize::regulation_limit [swelt::size::specification $limits]
} -result 0.005

# the divider of the project: 200 kOhm at tt
test divider-length {the divider's segments take 200 kOhm at tt} -body {
    set spec [swelt::size::specification $limits]
    set regulator [swelt::size::regulator $choices]
    set result [swelt::coresize::divider $spec $regulator [swelt::coresize::choices $regulator] [file join $scratch runs]]
    list [dict get $result length] [expr {abs([lindex [dict get $result currents tt] 0] - 200e3) < 1e3}]
} -result {438 1}

# A specification that asks for 0.1 mV of load regulation: the loop at no load and at the
# full load only, since the swing of the gate needs no other point
test infeasible-regulation {a load regulation of 0.1 mV is reported as infeasible on its row} -body {
    set spec [swelt::size::specification [variant $limits tight.toml {max = 5
unit = "mV"
about = "|VOUT(0 mA) - VOUT(5 mA)|"} {max = 0.1
unit = "mV"
about = "|VOUT(0 mA) - VOUT(5 mA)|"}]]
    set regulator [swelt::size::regulator $choices]
    set core [swelt::coresize::choices $regulator]
    dict set core load_fractions {0 1}
    set buffer [swelt::model::sizes $top ldo_buffer buffer]
    set pass [swelt::model::sizes $top ldo_pass pass]
    set sizes [swelt::coresize::core_sizes $core 438 8]
    set points [swelt::coresize::points $spec $core $sizes $buffer $pass [file join $scratch runs]]
    swelt::coresize::check_regulation [swelt::coresize::regulation $spec $points $sizes $buffer $pass 8 1e-3] \
        [swelt::coresize::regulation_limit $spec]
} -returnCodes error -match glob -result {the amplifier's gain of * moves VOUT by * mV*against 0.1 mV, so row load_regulation binds*}

# hand calculation of the pair's share: its gm over its own gm is one, so the share is
# sqrt(2) A_VT / sqrt(W L n) over beta
test spread-pair-hand {the pair's share of the VOUT sigma is sqrt(2) A_VT / sqrt(W L n) / beta} -body {
    set regulator [swelt::size::regulator $choices]
    set core [swelt::coresize::choices $regulator]
    set sizes [swelt::coresize::core_sizes $core 438 8]
    set spec [swelt::size::specification $limits]
    set buffer [swelt::model::sizes $top ldo_buffer buffer]
    set pass [swelt::model::sizes $top ldo_pass pass]
    set measured [swelt::ngspice::run [file join $scratch spread] passives \
        [swelt::loop::passives_deck [dict get $spec corners tt] $buffer $sizes]]
    set values [swelt::loop::passives [swelt::predict::figures $measured [swelt::loop::passive_names]] $buffer $sizes]
    set op [swelt::loop::operating_point tt 1.8 1e-3 0 $buffer $pass $sizes $values]
    set spread [swelt::coresize::spread tt $op $sizes]
    set constant [dict get [swelt::mismatch::constants [file join [swelt::mismatch::kit] continuous models_global.spice] \
        pfet_01v8_lvt] pfet_01v8_lvt]
    set hand [expr {sqrt(2.0) * $constant / sqrt(48 * 20 * 4) / 0.5}]
    list [format %.4g [expr {[dict get $spread pair] / $hand}]] \
        [expr {[dict get $spread all] > [dict get $spread sinks] && [dict get $spread all] > [dict get $spread mirror]}]
} -result {1 1}

# second simulation of the branch's floor: the amp_floor probe of make headroom at ss_cold
test branch-floor-probe {the floor of the output branch from the tables lies within a factor of 1.5 of the probe's knee at ss_cold} -body {
    set spec [swelt::size::specification $limits]
    set regulator [swelt::size::regulator $choices]
    set sizes [swelt::coresize::core_sizes [swelt::coresize::choices $regulator] 438 8]
    set buffer [swelt::model::sizes $top ldo_buffer buffer]
    set pass [swelt::model::sizes $top ldo_pass pass]
    set measured [swelt::ngspice::run [file join $scratch branch] passives \
        [swelt::loop::passives_deck [dict get $spec corners ss_cold] $buffer $sizes]]
    set values [swelt::loop::passives [swelt::predict::figures $measured [swelt::loop::passive_names]] $buffer $sizes]
    set op [swelt::loop::operating_point ss_cold 1.62 5e-3 31 $buffer $pass $sizes $values]
    set floor [dict get [swelt::coresize::branch ss_cold $op $sizes] floor]
    set output [exec tclsh [file join $top sweeps headroom run.tcl] [file join $top sweeps headroom amp_floor.sp]]
    if {![regexp {ss_cold floor vin=1.62 floor_v = ([-+0-9.eE]+)} $output -> knee]} {error "no ss_cold floor in: $output"}
    set ratio [expr {$floor / $knee}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
