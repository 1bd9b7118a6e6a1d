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
} -result {55 {pfet_01v8_lvt 20 4} {res_high_po_2p85 2}}

test choices-missing-key {a core section without one of its keys fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices nokey.tcl "    shelf_capacitor {cap_mim_m3_2 30 30 16}\n" ""]]
} -returnCodes error -result {section core has no shelf_capacitor}

test choices-fraction {a load fraction above one fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices fraction.tcl "0.4 1\}" "0.4 1.5\}"]]
} -returnCodes error -result {section core: load fraction '1.5' is not between 0 and 1}

test choices-override-cc {the override of Cc replaces the tool's count} -body {
    lrange [lindex [swelt::size::choose [swelt::size::regulator $choices] core.cc 7] 1] 0 2
} -result {core.cc 7 8}

test choices-pair-form {a pair given with a width fails, because the tool sizes it} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices pairwidth.tcl "pair {pfet_01v8_lvt 20 4}" "pair {pfet_01v8_lvt 48 20 4}"]]
} -returnCodes error -result {section core: pair 'pfet_01v8_lvt 48 20 4' is not a device, a length and a count}

test choices-samples-one {one sample cannot give a sigma} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices samples.tcl "spread_samples 20" "spread_samples 1"]]
} -returnCodes error -result {section core: spread_samples '1' is not a count of two or more}

test choices-samples-garbled {a count of samples that is not a number fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices samples.tcl "spread_samples 20" "spread_samples 2O"]]
} -returnCodes error -result {section core: spread_samples '2O' is not a count of two or more}

test choices-other-missing {a core section without the other groups' spread fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices other.tcl "    spread_other 0.064\n" ""]]
} -returnCodes error -result {section core has no spread_other}

# the matched groups' part of the spread, by hand: 20 samples scatter by 1 / sqrt(38) =
# 16.22%, 0.2% / (1 + 2 x 0.1622) = 0.15101%, and sqrt(0.15101^2 - 0.061^2) = 0.13814%
test matched-target-hand {the matched groups take 0.1381% of the core's 0.2% over 20 samples} -body {
    set target [swelt::coresize::matched_target {spread 0.2 spread_samples 20 spread_other 0.061}]
    list [format %.4f [dict get $target scatter]] [format %.5f [dict get $target held]] [format %.5f [dict get $target target]]
} -result {0.1622 0.15101 0.13814}

test matched-target-other-inside {other groups just under the held spread leave a small part} -body {
    expr {[dict get [swelt::coresize::matched_target {spread 0.2 spread_samples 20 spread_other 0.151}] target] > 0}
} -result 1

test matched-target-other-outside {other groups just over the held spread name the row} -body {
    swelt::coresize::matched_target {spread 0.2 spread_samples 20 spread_other 0.1511}
} -returnCodes error -result {the other groups' 0.1511% of VOUT spread take the whole 0.151% that 20 samples leave of the core's 0.2%, so row core_spread binds}

# the pair's search with a stand-in for the spread: 1 / sqrt(width), and no operating
# point below 5 um
proc with_spread {body} {
    rename swelt::coresize::pair_spread saved_pair_spread
    proc swelt::coresize::pair_spread {spec buffer pass sizes values width} {
        if {$width < 5} {return {}}
        return [expr {1.0 / sqrt($width)}]
    }
    set code [catch {uplevel 1 $body} result options]
    rename swelt::coresize::pair_spread {}
    rename saved_pair_spread swelt::coresize::pair_spread
    return -options $options $result
}
proc search {target} {
    set sizes {pair {pfet_01v8_lvt 1 20 4}}
    dict get [swelt::coresize::pair_width {} {} $sizes {} {} {tt {}} $target] width
}
rename swelt::loop::passives saved_passives
proc swelt::loop::passives {args} {return {}}

test pair-width-at {a target met exactly at 100 um gives 100 um} -body {
    with_spread {search 0.1}
} -result 100

test pair-width-past {a target just under the figure at 100 um gives 101 um} -body {
    with_spread {search 0.0999}
} -result 101

test pair-width-no-point {widths with no operating point are not taken} -body {
    with_spread {search 0.5}
} -result 5

test pair-width-unreachable {a target that 1024 um cannot meet names the row} -body {
    with_spread {search 0.03}
} -returnCodes error -result {the pair of 4 x 1024/20 um of pfet_01v8_lvt leaves the matched groups at 0.031% of VOUT against 0.030%, so row core_spread binds}
rename swelt::loop::passives {}
rename saved_passives swelt::loop::passives

test choices-sinks-given {a count of sinks in the choices fails, because the tool gives it} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices sinks.tcl "    tail_counts {2 4 6 8}\n" "    tail_counts {2 4 6 8}\n    sink_units 6\n"]]
} -returnCodes error -result {section core: sink_units is the tool's, from tail_counts and the current budget}

test choices-tail-odd {an odd tail count fails, since the sinks take 3/2 of it} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices odd.tcl "tail_counts {2 4 6 8}" "tail_counts {2 3 4}"]]
} -returnCodes error -result {section core: tail count 3 is odd, so the sinks cannot take 3/2 of it}

test choices-mirror-count {a mirror given with a count fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices mirror.tcl "mirror {pfet_01v8 20 20}" "mirror {pfet_01v8 20 20 4}"]]
} -returnCodes error -result {section core: mirror 'pfet_01v8 20 20 4' is not a device, a width and a length}

test choices-cascode-form {a common-gate device given with a width and a length fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices cascode.tcl "cascode_n {nfet_01v8_lvt 32}" "cascode_n {nfet_01v8_lvt 64 2}"]]
} -returnCodes error -result {section core: cascode_n 'nfet_01v8_lvt 64 2' is not a device and a ratio of width to length}

test choices-cascode-length {a cascode length that is not a number fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices length.tcl "cascode_lengths {1 2 4}" "cascode_lengths {1 2 four}"]]
} -returnCodes error -result {section core: cascode length 'four' is not a length}

test choices-divider-cap-form {a divider capacitor given with a count fails, because the tool gives it} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices ffform.tcl "divider_cap {cap_mim_m3_2 30 30}" "divider_cap {cap_mim_m3_2 30 30 2}"]]
} -returnCodes error -result {section core: divider_cap 'cap_mim_m3_2 30 30 2' is not a device, a width and a length}

test choices-ff-counts {a count of the divider's capacitor that is not a count fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices ffcount.tcl "ff_counts {1 2 3 4}" "ff_counts {1 2 0}"]]
} -returnCodes error -result {section core: ff_counts holds '0', which is not a count}

test core-sizes-form {the tool's values make the sizing: sinks at 3/2 of the tail, the mirror's count, the cascodes at their ratio} -body {
    set core [swelt::coresize::choices [swelt::size::regulator $choices]]
    set sizes [swelt::coresize::core_sizes $core {divider 438 cc 8 pair 44 tail 4 cascode 4 divider_cap 2}]
    lmap key {sink_units tail_units mirror pair cascode_n cascode_p divider cc co divider_cap} {dict get $sizes $key}
} -result {6 4 {pfet_01v8 20 20 4} {pfet_01v8_lvt 44 20 4} {nfet_01v8_lvt 128 4} {pfet_01v8 16 4} {res_high_po_2p85 438 2} {cap_mim_m3_2 30 30 8} {cap_mim_m3_2 5 5 1} {cap_mim_m3_2 30 30 2}}

test core-sizes-missing {a missing value of the tool fails} -body {
    set core [swelt::coresize::choices [swelt::size::regulator $choices]]
    swelt::coresize::core_sizes $core {divider 438 cc 8 pair 44 tail 4 divider_cap 2}
} -returnCodes error -result {core_sizes: no cascode among the tool's values}

# the tail's count with a stand-in for the amplifier's current: 4 uA a tail unit at ff_hot
# and 3 uA at tt
proc with_current {body} {
    rename swelt::loop::operating_point saved_operating_point
    rename swelt::coresize::amplifier_current saved_amplifier_current
    rename swelt::loop::passives saved_passives
    proc swelt::loop::passives {args} {return {}}
    proc swelt::loop::operating_point {corner vin load code buffer pass sizes values} {
        return [dict create tail [dict get $sizes tail_units]]
    }
    proc swelt::coresize::amplifier_current {corner op sizes unit} {
        expr {[dict get $op tail] * ($corner eq "ff_hot" ? 4e-6 : 3e-6)}
    }
    set code [catch {uplevel 1 $body} result options]
    foreach name {swelt::loop::operating_point swelt::coresize::amplifier_current swelt::loop::passives} {
        rename $name {}
        rename saved_[namespace tail $name] $name
    }
    return -options $options $result
}
proc tail_count {budget counts} {
    set spec {corners {tt {vdd 1.8} ff_hot {vdd 1.98}} code_min 0}
    set core [dict create current_budget $budget tail_counts $counts]
    set sizes {mirror {pfet_01v8 20 20 4}}
    set result [swelt::coresize::counts $spec $core $sizes {} {} {tt {} ff_hot {}} {buffer {unit 1e-6}}]
    list [dict get $result tail] [dict get $result sinks] [dict get $result mirror]
}

test counts-at-budget {16 uA at ff_hot for 4 units meets a budget of 16 uA, in either order of the counts} -body {
    with_current {list [tail_count 16e-6 {2 4 6 8}] [tail_count 16e-6 {8 6 4 2}]}
} -result {{4 6 4} {4 6 4}}

test counts-past-budget {a budget just under 16 uA takes 2 units} -body {
    with_current {tail_count 15.99e-6 {2 4 6 8}}
} -result {2 3 2}

test counts-none {a budget under the least count names the budget} -body {
    with_current {tail_count 7e-6 {2 4}}
} -returnCodes error -result {no tail count keeps the amplifier within its budget of 7 uA: 2 units draw 8 uA at ff_hot, so the current budget of the architecture binds}

# the cascode's length with a stand-in for the gain: 10 mV / length at ss_cold
proc with_gain {body} {
    rename swelt::coresize::ops saved_ops
    rename swelt::coresize::regulation saved_regulation
    proc swelt::coresize::ops {spec core sizes args} {
        if {[lindex [dict get $sizes cascode_n] 2] < 0.7} {error "ss_cold: a fold node sits at 0.005 V, too low for the sinks"}
        return [dict create length [lindex [dict get $sizes cascode_n] 2]]
    }
    proc swelt::coresize::regulation {spec points args} {
        set length [dict get $points length]
        list [dict create corner tt code 0 gain 100 load_regulation [expr {2e-3 / $length}]] \
            [dict create corner ss_cold code 31 gain 50 load_regulation [expr {10e-3 / $length}]]
    }
    set code [catch {uplevel 1 $body} result options]
    foreach name {ops regulation} {
        rename swelt::coresize::$name {}
        rename saved_$name swelt::coresize::$name
    }
    return -options $options $result
}
proc cascode {lengths {margin 2}} {
    set spec [swelt::size::specification $::limits]
    set core [swelt::coresize::choices [swelt::size::regulator $::choices]]
    dict set core cascode_lengths $lengths
    dict set core gain_margin $margin
    set result [swelt::coresize::cascode_length $spec $core {divider 438 cc 8 pair 44 tail 4 cascode 1 divider_cap 2} {} {} {} 1e-3]
    list [dict get $result length] [expr {[dict get $result shortfall] ne ""}]
}

test cascode-goal {10 mV / 4 um meets the goal of 2.5 mV at 4 um, in either order of the lengths} -body {
    with_gain {list [cascode {0.5 1 2 4 8}] [cascode {8 4 2 1 0.5}]}
} -result {{4 0} {4 0}}

test cascode-past-goal {a goal just under 2.5 mV takes 8 um} -body {
    with_gain {cascode {1 2 4 8} 2.001}
} -result {8 0}

test cascode-shortfall {no length meets the goal, and the least that meets the row is taken with a shortfall} -body {
    with_gain {cascode {1 2 3}}
} -result {2 1}

test cascode-none {no length meets the row, which binds} -body {
    with_gain {cascode {0.5 1}}
} -returnCodes error -result {no cascode length gives the gain for row load_regulation: 1 um, the best, moves VOUT by 10 mV at ss_cold, against 5 mV, so row load_regulation binds}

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

# line regulation
proc lines {args} {
    lmap {corner value} $args {dict create corner $corner load 5e-3 code 31 pass_term 1e-3 mirror_term [expr {$value - 1e-3}] line_regulation $value}
}

test line-inside {a worst line regulation just under the limit passes, in either order} -body {
    list [dict get [swelt::coresize::check_line [lines tt 2e-3 ss_cold 9.999e-3] 10e-3] corner] \
        [dict get [swelt::coresize::check_line [lines ss_cold 9.999e-3 tt 2e-3] 10e-3] corner]
} -result {ss_cold ss_cold}

test line-outside {a worst line regulation just over the limit names the row} -body {
    swelt::coresize::check_line [lines tt 2e-3 ss_cold 10.001e-3] 10e-3
} -returnCodes error -result {the amplifier at ss_cold, 5 mA and code 31 moves VOUT by 10 mV/V (1 mV/V from the pass device's gds, 9 mV/V from the cascodes), against 10 mV/V, so row line_regulation binds}

test line-limit {the limit is read from the line_regulation row} -body {
    swelt::coresize::line_limit [swelt::size::specification $limits]
} -result 0.01

# the terms by hand at one point: gds/gm of the pass device 0.2, g_n2 + g_p of 20 nS, gm_ea
# of 20 uS and beta 0.5 give 0.2 x 20n / 20u / 0.5 = 0.4 mV/V; g_n2 of 12 nS against g_n1
# of 10 nS mirrored at 1.1 give (12n - 11n) / 20u / 0.5 = 0.1 mV/V
test line-terms-hand {the two terms of line regulation by hand} -body {
    set ss [dict create gds_c1 1e-6 gds_c2 1.2e-6 g_x1 1e-6 g_x2 1e-6 g_c1 99e-6 g_c2 99e-6 g_p 8e-9 \
        gds_pass 2e-4 gm_pass 1e-3 gm_m1 10e-6 gm_m2 11e-6]
    set terms [swelt::coresize::line_terms $ss {gm_ea 20e-6}]
    lmap key {pass_term mirror_term line_regulation} {format %.4g [expr {[dict get $terms $key] * 1e3}]}
} -result {0.4 0.1 0.5}

test line-limit-missing {a line_regulation row without a max fails} -body {
    swelt::coresize::line_limit [swelt::size::specification [variant $limits nomax.toml {max = 10
unit = "mV/V"} {unit = "mV/V"}]]
} -returnCodes error -result {the line_regulation row has no max}

test line-garbled {a row without a figure fails} -body {
    swelt::coresize::check_line [list [dict create corner tt load 0 code 0]] 10e-3
} -returnCodes error -match glob -result {*line_regulation*}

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
    set sizes [swelt::model::sizes $top ldo_core core]
    set points [swelt::coresize::points $spec $core $sizes $buffer $pass [file join $scratch runs]]
    swelt::coresize::check_regulation [swelt::coresize::regulation $spec $points $sizes $buffer $pass [lindex [dict get $sizes cc] 3] 1e-3] \
        [swelt::coresize::regulation_limit $spec]
} -returnCodes error -match glob -result {the amplifier's gain of * moves VOUT by * mV*against 0.1 mV, so row load_regulation binds*}

# hand calculation of the pair's share: its gm over its own gm is one, so the share is
# sqrt(2) A_VT / sqrt(W L n) over beta
test spread-pair-hand {the pair's share of the VOUT sigma is sqrt(2) A_VT / sqrt(W L n) / beta} -body {
    set regulator [swelt::size::regulator $choices]
    set core [swelt::coresize::choices $regulator]
    set sizes [swelt::model::sizes $top ldo_core core]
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
    lassign [dict get $sizes pair] - width length count
    set hand [expr {sqrt(2.0) * $constant / sqrt($width * $length * $count) / 0.5}]
    list [format %.4g [expr {[dict get $spread pair] / $hand}]] \
        [expr {[dict get $spread all] > [dict get $spread sinks] && [dict get $spread all] > [dict get $spread mirror]}]
} -result {1 1}

# second simulation of the branch's floor: the amp_floor probe of make headroom at ss_cold
test branch-floor-probe {the floor of the output branch from the tables lies within a factor of 1.5 of the probe's knee at ss_cold} -body {
    set spec [swelt::size::specification $limits]
    set regulator [swelt::size::regulator $choices]
    set sizes [swelt::model::sizes $top ldo_core core]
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
