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

test choices-override-cc {an override of Cc replaces the tool's count} -body {
    set path [variant $choices override.tcl "dict set regulator overrides \{\n" "dict set regulator overrides \{\n    core.cc {8 \"a test of the override\"}\n"]
    lrange [lindex [swelt::size::choose [swelt::size::regulator $path] core.cc 7] 1] 0 2
} -result {core.cc 7 8}

test choices-override-bias {an override of the n bias diode's width replaces the tool's} -body {
    set path [variant $choices override.tcl "dict set regulator overrides \{\n" "dict set regulator overrides \{\n    core.cascode_n_bias {2.5 \"a test of the override\"}\n"]
    lrange [lindex [swelt::size::choose [swelt::size::regulator $path] core.cascode_n_bias 2] 1] 0 2
} -result {core.cascode_n_bias 2 2.5}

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
    set sizes [swelt::coresize::core_sizes $core {divider 438 cc 8 pair 44 tail 4 cascode 4 divider_cap 2 tail_resistor 71
        bias_width 1.55 drop 215 cn_cap 3 switch_long 0.5}]
    lmap key {sink_units tail_units mirror pair cascode_n cascode_p divider cc co divider_cap} {dict get $sizes $key}
} -result {6 4 {pfet_01v8 20 20 4} {pfet_01v8_lvt 44 20 4} {nfet_01v8_lvt 128 4} {pfet_01v8 16 4} {res_high_po_2p85 438 2} {cap_mim_m3_2 30 30 8} {cap_mim_m3_2 5 5 1} {cap_mim_m3_2 30 30 2}}

test core-sizes-missing {a missing value of the tool fails} -body {
    set core [swelt::coresize::choices [swelt::size::regulator $choices]]
    swelt::coresize::core_sizes $core {divider 438 cc 8 pair 44 tail 4 divider_cap 2}
} -returnCodes error -result {core_sizes: no cascode among the tool's values}

test core-sizes-biases {the tool's values of the generator, the biases, the capacitor on CN and the long switches make the sizing} -body {
    set core [swelt::coresize::choices [swelt::size::regulator $choices]]
    set sizes [swelt::coresize::core_sizes $core {divider 438 cc 8 pair 44 tail 4 cascode 4 divider_cap 2 tail_resistor 71
        bias_width 1.55 drop 215 cn_cap 3 switch_long 0.5}]
    lmap key {tail_resistor cascode_n_bias cascode_p_drop cascode_n_cap switch_long} {dict get $sizes $key}
} -result {{res_high_po_0p35 71} {nfet_01v8_lvt 1.55 4} {res_high_po_0p35 215} {cap_mim_m3_2 30 30 3} {1 0.5}}

test choices-tail-resistor-form {a tail resistor given with a length fails, because the tool gives it} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices tailform.tcl "tail_resistor {res_high_po_0p35}" "tail_resistor {res_high_po_0p35 77}"]]
} -returnCodes error -result {section core: tail_resistor 'res_high_po_0p35 77' is not a device alone, because the tool gives its length}

test choices-drop-form {a p bias resistor given with a length fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices dropform.tcl "cascode_p_drop {res_high_po_0p35}" "cascode_p_drop {res_high_po_0p35 250}"]]
} -returnCodes error -result {section core: cascode_p_drop 'res_high_po_0p35 250' is not a device alone, because the tool gives its length}

test choices-bias-form {an n bias diode given with a width fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices biasform.tcl "cascode_n_bias {nfet_01v8_lvt 4}" "cascode_n_bias {nfet_01v8_lvt 2.5 4}"]]
} -returnCodes error -result {section core: cascode_n_bias 'nfet_01v8_lvt 2.5 4' is not a device and a length, because the tool gives its width}

test choices-bias-garbled {an n bias diode with a length that is not a number fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices biaslength.tcl "cascode_n_bias {nfet_01v8_lvt 4}" "cascode_n_bias {nfet_01v8_lvt four}"]]
} -returnCodes error -result {section core: cascode_n_bias 'nfet_01v8_lvt four' is not a device and a length, because the tool gives its width}

test choices-cn-cap-form {a capacitor on CN given with a count fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices cnform.tcl "cascode_n_cap {cap_mim_m3_2 30 30}" "cascode_n_cap {cap_mim_m3_2 30 30 3}"]]
} -returnCodes error -result {section core: cascode_n_cap 'cap_mim_m3_2 30 30 3' is not a device, a width and a length}

test choices-switch-form {a long switch given with a length fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices switchform.tcl "switch_long 1\n" "switch_long {1 1}\n"]]
} -returnCodes error -result {section core: switch_long '1 1' is not a width alone, because the tool gives its length}

test choices-switch-lengths {a switch length that is not a number fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices switchlengths.tcl "switch_lengths {0.15 0.5 1 2}" "switch_lengths {0.15 0.5 one 2}"]]
} -returnCodes error -result {section core: switch length 'one' is not a length}

test choices-leakage-missing {a core section without the leakage fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices noleak.tcl "    leakage 1e-9\n" ""]]
} -returnCodes error -result {section core has no leakage}

test choices-leakage-negative {a negative leakage fails} -body {
    swelt::coresize::choices [swelt::size::regulator [variant $choices negleak.tcl "    leakage 1e-9\n" "    leakage -1e-9\n"]]
} -returnCodes error -match glob -result {*leakage*}

# the two searches with stand-ins that hold up to 37 or from 213 on
proc upto {limit value} {expr {$value <= $limit}}
proc from {limit value} {expr {$value >= $limit}}
test greatest-holding-edge {the greatest number that holds is found, and one past it is not} -body {
    list [swelt::coresize::greatest_holding 1 400 {upto 37}] [swelt::coresize::greatest_holding 1 400 {upto 38}] \
        [swelt::coresize::greatest_holding 10 400 {upto 400}] [swelt::coresize::greatest_holding 10 400 {upto 9}]
} -result {37 38 400 {}}

test least-holding-edge {the least number that holds is found, and one before it is not} -body {
    list [swelt::coresize::least_holding 4000 {from 213}] [swelt::coresize::least_holding 4000 {from 214}] \
        [swelt::coresize::least_holding 4000 {from 1}] [swelt::coresize::least_holding 4000 {from 4001}]
} -result {213 214 1 {}}

# the tail's resistor with a stand-in generator of 80.4 uA um or 80.6 uA um over the length:
# at 80 um 1.005 uA against 0.9926 uA at 81 um, and 1.0075 uA against 0.9951 uA
proc with_generator {charge body} {
    rename swelt::coresize::generator_current saved_generator_current
    rename swelt::loop::records saved_records
    rename swelt::model::diode saved_diode
    proc swelt::loop::records {sizes} {return {unit_n {}}}
    proc swelt::model::diode {args} {return 0.5}
    proc swelt::coresize::generator_current [list corner records v_ibias vin line length] "expr {$charge / \$length}"
    set code [catch {uplevel 1 $body} result options]
    foreach name {swelt::coresize::generator_current swelt::loop::records swelt::model::diode} {
        rename $name {}
        rename saved_[namespace tail $name] $name
    }
    return -options $options $result
}
set generator_spec {corners {tt {vdd 1.8} ss_cold {vdd 1.62}}}
set generator_lines {tt {1000 1000} ss_cold {1100 1000}}
test tail-resistor-nearest {the whole length nearest one unit wins, on either side of it} -body {
    list [with_generator 80.4e-6 {dict get [swelt::coresize::tail_resistor $generator_spec {} {buffer {unit 1e-6}} $generator_lines] length}] \
        [with_generator 80.6e-6 {dict get [swelt::coresize::tail_resistor $generator_spec {} {buffer {unit 1e-6}} $generator_lines] length}]
} -result {80 81}

test tail-resistor-weak {a generator under one unit at the shortest resistor fails} -body {
    with_generator 0.5e-6 {swelt::coresize::tail_resistor $generator_spec {} {buffer {unit 1e-6}} $generator_lines}
} -returnCodes error -result {the tail's generator gives 0.5 uA at tt with 1 um of resistor, under the unit of 1 uA}

test tail-resistor-strong {a generator over one unit at the longest resistor fails} -body {
    with_generator 8.0 {swelt::coresize::tail_resistor $generator_spec {} {buffer {unit 1e-6}} $generator_lines}
} -returnCodes error -result {the tail's generator gives 2000 uA at tt with 4000 um of resistor, over the unit of 1 uA}

test tail-resistor-no-tt {a specification without tt fails} -body {
    with_generator 80e-6 {swelt::coresize::tail_resistor {corners {ss_cold {vdd 1.62}}} {} {buffer {unit 1e-6}} {ss_cold {1 1}}}
} -returnCodes error -result {the specification has no corner tt for the tail's unit current}

# the biases with a stand-in for the room: the sinks keep (1.55 um - width) x 0.1 and the
# mirror (length - 215 um) x 1 mV, each at its worst corner
proc with_room {body} {
    rename swelt::coresize::bias_room saved_bias_room
    proc swelt::coresize::bias_room {spec sizes buffer pass passives lines group width length} {
        if {$group eq "sinks"} {return [list [expr {(1.55 - $width) * 0.1}] ss_hot]}
        return [list [expr {($length - 215) * 1e-3}] ff_hot]
    }
    set code [catch {uplevel 1 $body} result options]
    rename swelt::coresize::bias_room {}
    rename saved_bias_room swelt::coresize::bias_room
    return -options $options $result
}
test biases-edges {the widest diode and the least resistor at their knees, and one step past each short of it} -body {
    with_room {
        set result [swelt::coresize::biases {} {} {} {} {} {}]
        list [dict get $result width] [dict get $result length] \
            [lmap row [dict get $result rows] {expr {[dict get $row room] >= -1e-12}}]
    }
} -result {1.55 215 {1 1 0 0}}

test biases-unsettled {biases that move each other in turn for four passes fail} -body {
    rename swelt::coresize::bias_room saved_bias_room
    proc swelt::coresize::bias_room {spec sizes buffer pass passives lines group width length} {
        if {$group eq "sinks"} {return [list [expr {($length > 250 ? 0.5 : 2) - $width}] ss_cold]}
        return [list [expr {$length - ($width > 1 ? 300 : 200)}] ff_hot]
    }
    set code [catch {swelt::coresize::biases {} {} {} {} {} {}} result]
    rename swelt::coresize::bias_room {}
    rename saved_bias_room swelt::coresize::bias_room
    list $code $result
} -result {1 {the biases of the common-gate devices do not settle in four passes: the last gave a diode of 0.5 um and a resistor of 300 um}}

test biases-no-point {an amplifier without an operating point at any bias names row amplifier_headroom} -body {
    rename swelt::coresize::bias_room saved_bias_room
    proc swelt::coresize::bias_room {args} {return [list -Inf ss_cold "ss_cold: a fold node sits at 0.008 V, too low for the sinks"]}
    set code [catch {swelt::coresize::biases {load 0.01 code_max 31} {} {} {} {} {}} result]
    rename swelt::coresize::bias_room {}
    rename saved_bias_room swelt::coresize::bias_room
    list $code $result
} -result {1 {with the p bias resistor at 200 um the amplifier has no operating point at ss_cold, 10 mA and code 31 (ss_cold: a fold node sits at 0.008 V, too low for the sinks), so row amplifier_headroom binds}}

# the least of each group over the corners, with a stand-in for the operating point and the
# room: ff_hot leaves 10 mV to the sinks and 30 mV to the mirror, tt the other way round
proc with_corner_rooms {body} {
    rename swelt::loop::operating_point saved_operating_point
    rename swelt::coresize::knee_room saved_knee_room
    rename swelt::loop::passives saved_passives
    proc swelt::loop::passives {args} {return {}}
    proc swelt::loop::operating_point {corner args} {return $corner}
    proc swelt::coresize::knee_room {corner op sizes} {
        expr {$corner eq "ff_hot" ? {sinks 0.01 mirror 0.03} : {sinks 0.03 mirror 0.01}}
    }
    set code [catch {uplevel 1 $body} result options]
    foreach name {swelt::loop::operating_point swelt::coresize::knee_room swelt::loop::passives} {
        rename $name {}
        rename saved_[namespace tail $name] $name
    }
    return -options $options $result
}
test bias-room-orders {the least room of each group is found at its corner, in either order of the corners} -body {
    with_corner_rooms {
        set sizes {cascode_n_bias {nfet_01v8_lvt 2 4} cascode_p_drop {res_high_po_0p35 200}}
        set lines {tt {1000 0} ff_hot {900 0}}
        set passives {tt {} ff_hot {}}
        lmap corners {{tt {vdd 1.8} ff_hot {vdd 1.98}} {ff_hot {vdd 1.98} tt {vdd 1.8}}} {
            set spec [dict create corners $corners load 5e-3 code_max 31]
            list [swelt::coresize::bias_room $spec $sizes {} {} $passives $lines sinks 2 200] \
                [swelt::coresize::bias_room $spec $sizes {} {} $passives $lines mirror 2 200]
        }
    }
} -result {{{0.01 ff_hot} {0.01 tt}} {{0.01 ff_hot} {0.01 tt}}}

# the capacitor on CN by hand: 4 x 1.2 pF over 1.6 pF is 3 units, and a hair more is 4
test cn-units-hand {four times 1.2 pF of gate takes 3 units of 1.6 pF, and 1.2001 pF takes 4} -body {
    list [swelt::coresize::cn_units 4 1.2e-12 1.6e-12] [swelt::coresize::cn_units 4 1.2001e-12 1.6e-12] \
        [swelt::coresize::cn_units 4 1e-15 1.6e-12]
} -result {3 4 1}

test cn-units-garbled {a unit capacitance that is not a number fails} -body {
    swelt::coresize::cn_units 4 1.2e-12 nan
} -returnCodes error -result {the capacitor on CN: unit capacitance 'nan' is not positive}

# the long switches' length from rows of leakage
set leak_rows [list [dict create length 0.15 leakage 74e-9 corner ff_hot] [dict create length 0.5 leakage 1.7e-12 corner ff_hot] \
    [dict create length 1 leakage 1.4e-12 corner ff_hot]]
test switch-least-within {the least length within the leakage wins, in either order of the rows} -body {
    list [swelt::coresize::least_within $leak_rows 1e-9] [swelt::coresize::least_within [lreverse $leak_rows] 1e-9] \
        [swelt::coresize::least_within $leak_rows 74e-9] [swelt::coresize::least_within $leak_rows 73.9e-9]
} -result {0.5 0.5 0.15 0.5}

test switch-none-within {no length within the leakage names the best} -body {
    swelt::coresize::least_within $leak_rows 1e-12
} -returnCodes error -result {no switch length keeps its off current within 0.001 nA: 1 um, the best, leaks 0.0014 nA at ff_hot}

test switch-garbled {a leakage that is not a number fails} -body {
    swelt::coresize::least_within [list [dict create length 0.5 leakage nan corner tt]] 1e-9
} -returnCodes error -result {switch of 0.5 um: leakage 'nan' is not a number}

# Second simulations of the generator, the p bias and the switch's leakage, each a small
# deck in ngspice against the tables' figure. Their devices are those of the sizing.
set spec [swelt::size::specification $limits]
set core_sizes [swelt::model::sizes $top ldo_core core]
set core_records [swelt::loop::records $core_sizes]
proc device_line {name d g s b entry} {
    lassign $entry device width length
    return "$name $d $g $s $b sky130_fd_pr__$device w=$width l=$length"
}

test generator-second-simulation {the tail's generator at tt with 77 um of resistor: tables and ngspice within 5%} -body {
    set corner [dict get $spec corners tt]
    set lines [swelt::coresize::resistor_lines $spec res_high_po_0p35 [file join $scratch segments]]
    set v_ibias [swelt::model::diode tt [dict get $core_records unit_n] 1e-6]
    set predicted [swelt::coresize::generator_current tt $core_records $v_ibias 1.8 [dict get $lines tt] 77]
    set deck [join [list "* the tail's generator" [swelt::ngspice::corner_models $corner] "vin vin 0 1.8" "ib vin ibias 1u" \
        [device_line xnb ibias ibias 0 0 [dict get $core_sizes unit_n]] [device_line xtg tg ibias ts 0 [dict get $core_sizes tail_source]] \
        "xtr ts 0 0 sky130_fd_pr__res_high_po_0p35 l=77" "vm vin vtop 0" [device_line xtp tg tg vtop vtop [dict get $core_sizes unit_p]] \
        .control "set num_threads=1" op "let i_source = abs(i(vm))" "echo \"i_source = \$&i_source\"" .endc .end] \n]
    set measured [dict get [swelt::predict::figures [swelt::ngspice::run [file join $scratch generator] generator $deck] i_source] i_source]
    set ratio [expr {$predicted / $measured}]
    expr {$ratio > 0.95 && $ratio < 1.05 ? "within" : "ratio $ratio ($predicted against $measured)"}
} -result within

test p-bias-second-simulation {CP at ss_cold and 1.62 V with 250 um of p bias resistor: tables and ngspice within 20 mV} -body {
    set corner [dict get $spec corners ss_cold]
    set lines [swelt::coresize::resistor_lines $spec res_high_po_0p35 [file join $scratch segments]]
    set v_ibias [swelt::model::diode ss_cold [dict get $core_records unit_n] 1e-6]
    lassign [swelt::loop::p_bias ss_cold $core_records $v_ibias 1.62 [swelt::coresize::resistance [dict get $lines ss_cold] 250]] v_cp
    set deck [join [list "* the p bias" [swelt::ngspice::corner_models $corner] "vin vin 0 1.62" "ib vin ibias 1u" \
        [device_line xnb ibias ibias 0 0 [dict get $core_sizes unit_n]] "xrcp vin q 0 sky130_fd_pr__res_high_po_0p35 l=250" \
        [device_line xpcb cp cp q vin [dict get $core_sizes cascode_p_bias]] [device_line xncp cp ibias 0 0 [dict get $core_sizes unit_n]] \
        .control "set num_threads=1" op "let v_cp = v(cp)" "echo \"v_cp = \$&v_cp\"" .endc .end] \n]
    set measured [dict get [swelt::predict::figures [swelt::ngspice::run [file join $scratch pbias] pbias $deck] v_cp] v_cp]
    expr {abs($v_cp - $measured) < 0.02 ? "within" : "$v_cp V against $measured V"}
} -result within

test leakage-second-simulation {the switch's off current at ff_hot, read at the drain by the tool and at VIN here, within 10%} -body {
    set corner [dict get $spec corners ff_hot]
    set regulator [swelt::size::regulator $choices]
    set core [swelt::coresize::choices $regulator]
    dict set core switch_lengths {0.15 1}
    set result [swelt::coresize::switch_length [dict create corners [dict create ff_hot $corner] vin_max 1.98] $core $regulator \
        [file join $scratch leakage]]
    set deck [join [list "* one switch" [swelt::ngspice::corner_models $corner] "vsupply vs 0 1.98" "vd d 0 0.1" \
        "xs d vs vs vs sky130_fd_pr__pfet_01v8 w=1 l=0.15" .control "set num_threads=1" op "let i_off = abs(i(vsupply))" \
        "echo \"i_off = \$&i_off\"" .endc .end] \n]
    set measured [dict get [swelt::predict::figures [swelt::ngspice::run [file join $scratch leak] leak $deck] i_off] i_off]
    set predicted [dict get [lindex [dict get $result rows] 0] leakage]
    set ratio [expr {$predicted / $measured}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within" : "ratio $ratio ($predicted against $measured)"}
} -result within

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
    set result [swelt::coresize::cascode_length $spec $core {divider 438 cc 8 pair 44 tail 4 cascode 1 divider_cap 2
        tail_resistor 68 bias_width 2 drop 224 cn_cap 4 switch_long 0.5} {} {} {} 1e-3]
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

test point-text-load {a point of the loop model names its load in mA, the fraction times the full load} -body {
    list [swelt::coresize::point_text {ff_hot 1 31} 0.01] [swelt::coresize::point_text {tt 0.4 0} 0.005]
} -result {{ff_hot, 10 mA, code 31} {tt, 2 mA, code 0}}

test point-text-garbled {a point without a load fraction fails} -body {
    swelt::coresize::point_text {ff_hot full 31} 0.01
} -returnCodes error -result {point {ff_hot full 31} has no load fraction of a full load of 0.01}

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

# the fold node by bisection against the steps of fixed point of the operating point, at tt
test fold-node-bisection {the bisection on a fold node's balance finds the operating point's fold node within 0.1 mV} -body {
    set spec [swelt::size::specification $limits]
    set sizes [swelt::model::sizes $top ldo_core core]
    set buffer [swelt::model::sizes $top ldo_buffer buffer]
    set pass [swelt::model::sizes $top ldo_pass pass]
    set measured [swelt::ngspice::run [file join $scratch fold] passives \
        [swelt::loop::passives_deck [dict get $spec corners tt] $buffer $sizes]]
    set values [swelt::loop::passives [swelt::predict::figures $measured [swelt::loop::passive_names]] $buffer $sizes]
    set op [swelt::loop::operating_point tt 1.8 5e-3 31 $buffer $pass $sizes $values]
    lassign [swelt::loop::fold_node tt [swelt::loop::records $sizes] [dict get $op v_ibias] [dict get $op v_cn] [dict get $op v_ea] \
        [dict get $op i_half]] v_x
    expr {abs($v_x - [dict get $op v_x2]) < 1e-4 ? "within" : "$v_x V against [dict get $op v_x2] V"}
} -result within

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
