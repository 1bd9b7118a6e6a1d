#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
set tool [file join $top tool]
lappend auto_path [file join $tool lib]
set ::command size
package require swelt::size
package require swelt::predict
source [file join $tool buffers.tcl]
set scratch [file join $top build tests size]
file delete -force $scratch
file mkdir $scratch
set limits [file join $top signoff ldo.limits.toml]
set choices [file join $top spec regulator.tcl]

# a copy of the limits or of the design's choices with some text replaced, each replacement found
proc variant {source name args} {
    set text [swelt::ngspice::read_text $source]
    foreach {old new} $args {
        set count [regsub -all -- [string map {\\ \\\\ [ \\[ ] \\] ( \\( ) \\) . \\. * \\* + \\+ ? \\? \{ \\\{ \} \\\} ^ \\^ $ \\$ | \\|} $old] \
            $text [string map {\\ \\\\ & \\&} $new] text]
        if {$count == 0} {error "'$old' is not in $source"}
    }
    set path [file join $::scratch $name]
    swelt::ngspice::write_text $path $text
    return $path
}

proc size_command {args} {
    catch {exec tclsh [file join $::tool swelt] size {*}$args 2>@1} output options
    list [dict get $options -code] $output
}

# specification
test spec-figures {the sizing reads every figure it needs from the limits} -body {
    set spec [swelt::size::specification $limits]
    list [dict get $spec vin_min] [dict get $spec vin_max] [dict get $spec load] \
        [format %.3f [dict get $spec vout_min]] [format %.3f [dict get $spec vout_max]] [dict get $spec dropout] \
        [dict get $spec wake code] [dict get $spec wake load] [dict get $spec wake time]
} -result {1.62 1.98 0.005 0.800 1.420 0.2 20 0.005 0.00015}

test spec-wide {the second specification has a full load of 10 mA} -body {
    set spec [swelt::size::specification [file join $tests cases sizing wide_load.limits.toml]]
    list [dict get $spec load] [dict get $spec wake load]
} -result {0.01 0.01}

test spec-missing {a missing limits file fails} -body {
    swelt::size::specification [file join $scratch nothing.toml]
} -returnCodes error -match glob -result {no limits file *nothing.toml}

test spec-garbled {a limits file with a line it cannot read fails} -body {
    swelt::size::specification [file join $tests cases limits unparsed_line.toml]
} -returnCodes error -match glob -result {*cannot read*}

test spec-negative-load {a negative load fails} -body {
    swelt::size::specification [variant $limits negative.toml {load_ma = [0, 5], vdd} {load_ma = [-1, 5], vdd}]
} -returnCodes error -match glob -result {*a load of -1 mA is negative}

test spec-zero-load {a specification whose loads are all zero fails} -body {
    swelt::size::specification [variant $limits zero.toml {load_ma = [0, 5]} {load_ma = [0, 0]} {load_ma = 5} {load_ma = 0}]
} -returnCodes error -match glob -result {*the full load is 0 mA, and it must be greater than zero}

test spec-vout-above-vin {a VOUT range above what the lowest VIN and the dropout allow fails} -body {
    swelt::size::specification [variant $limits high.toml {(0.80 V + code x 20 mV)} {(0.81 V + code x 20 mV)}]
} -returnCodes error -match glob -result {*VOUT of 1.430 V at code 31 and the dropout limit of 200 mV need VIN of 1.630 V, above the lowest VIN of 1.620 V}

test spec-vout-at-vin {a VOUT range that leaves exactly the dropout limit is read} -body {
    dict get [swelt::size::specification $limits] vout_max
} -result 1.42

test spec-no-code-voltage {limits that do not give VOUT of a code fail} -body {
    swelt::size::specification [variant $limits nocode.toml {(0.80 V + code x 20 mV)} {(see the codes)}]
} -returnCodes error -match glob -result {*no row gives VOUT of a code*}

# design choices
test choices-read {the design's choices are read} -body {
    dict get [swelt::size::regulator $choices] pass table_margin
} -result 1.03

test choices-missing {a missing file of design choices fails} -body {
    swelt::size::regulator [file join $scratch nothing.tcl]
} -returnCodes error -match glob -result {no design choices *nothing.tcl}

test choices-garbled {a file of design choices that Tcl cannot read fails} -body {
    swelt::size::regulator [variant $choices garbled.tcl "dict set regulator output \{" "dict set regulator output \{\{"]
} -returnCodes error -match glob -result {*garbled.tcl: *}

test choices-missing-key {a section without one of its keys fails} -body {
    swelt::size::regulator [variant $choices nokey.tcl "    ramp 90e-6\n" ""]
} -returnCodes error -match glob -result {*section wake has no ramp}

test choices-zero {a budget of zero fails} -body {
    swelt::size::regulator [variant $choices zero.tcl "    spare 1.3" "    spare 0"]
} -returnCodes error -match glob -result {*wake: spare must be a number greater than zero, not '0'}

test choices-override-unknown {an override of a size the tool does not choose fails} -body {
    swelt::size::regulator [variant $choices unknown.tcl "dict set regulator overrides \{" \
        "dict set regulator overrides \{\n    buffer.zero {100 {a reason of words}}"]
} -returnCodes error -match glob -result {*buffer.zero is not a size the tool chooses}

test choices-override-reason {an override without a reason of three words fails} -body {
    swelt::size::regulator [variant $choices short.tcl "dict set regulator overrides \{" \
        "dict set regulator overrides \{\n    pass.fingers {172 {too short}}"]
} -returnCodes error -match glob -result {*the override of pass.fingers must hold a value and a reason of three words or more}

test choices-override {the override of spec/regulator.tcl replaces the tool's value of the shift} -body {
    lrange [lindex [swelt::size::choose [swelt::size::regulator $choices] buffer.shift 56] 1] 0 2
} -result {buffer.shift 56 54}

test choices-no-override {without an override the tool's value stands} -body {
    swelt::size::choose [swelt::size::regulator $choices] pass.fingers 168
} -result {168 {}}

# pass device
test pass-sized {the pass device is 168 fingers of 200/0.22 um, set by the wake row} -body {
    set result [swelt::size::pass [swelt::size::specification $limits] [swelt::size::regulator $choices]]
    set choice [dict get $result choice]
    list [dict get $choice length] [dict get $choice fingers] [dict get $choice binding]
} -result {0.22 168 wake}

test pass-wide {the second specification needs 212 fingers at the same length} -body {
    set result [swelt::size::pass [swelt::size::specification [file join $tests cases sizing wide_load.limits.toml]] \
        [swelt::size::regulator $choices]]
    list [dict get $result choice length] [dict get $result choice fingers]
} -result {0.22 212}

test pass-infeasible {a load that no finger count carries within the leakage limit names the binding row} -body {
    swelt::size::pass [swelt::size::specification [variant $limits heavy.toml {load_ma = [0, 5], vdd} {load_ma = [0, 100], vdd}]] \
        [swelt::size::regulator $choices]
} -returnCodes error -match glob -result {no finger count of pfet_01v8/200 meets the specification: the pass_off row binds*}

# the leakage limit just above and just below the chosen length's leakage
proc leakage_share {factor} {
    set spec [swelt::size::specification $::limits]
    set regulator [swelt::size::regulator $::choices]
    set leakage [dict get [swelt::size::pass $spec $regulator] choice leakage]
    set share [expr {$leakage * $factor * [dict get $regulator divider resistance] / [dict get $spec vout_min]}]
    dict set regulator divider leakage_share $share
    dict get [swelt::size::pass $spec $regulator] choice length
}

test pass-leakage-inside {a leakage limit just above the leakage keeps L = 0.22 um} -body {
    leakage_share 1.0001
} -result 0.22

test pass-leakage-outside {a leakage limit just below the leakage moves to L = 0.25 um} -body {
    leakage_share 0.9999
} -result 0.25

proc candidate {area verdict} {dict create area $area verdict $verdict}

test least-area-orders {the least passing area is found in either order} -body {
    set a [candidate 7392 pass]
    set b [candidate 11600 pass]
    list [dict get [swelt::size::least_area [list $a $b]] area] [dict get [swelt::size::least_area [list $b $a]] area]
} -result {7392 7392}

test least-area-failing {a smaller area that fails is passed over} -body {
    dict get [swelt::size::least_area [list [candidate 4800 fail] [candidate 7392 pass]]] area
} -result 7392

test least-area-none {no passing candidate gives nothing} -body {
    swelt::size::least_area [list [candidate 4800 fail]]
} -result {}

test least-area-garbled {an area that is not a number fails} -body {
    swelt::size::least_area [list [candidate abc pass]]
} -returnCodes error -result {a candidate's area is not a positive number: 'abc'}

# worst of several
test pick-orders {the greatest and the least are found in either order} -body {
    set a [dict create corner ss_cold value 0.52]
    set b [dict create corner ss_hot value 0.53]
    list [dict get [swelt::size::pick [list $a $b] value max] corner] [dict get [swelt::size::pick [list $b $a] value max] corner] \
        [dict get [swelt::size::pick [list $a $b] value min] corner] [dict get [swelt::size::pick [list $b $a] value min] corner]
} -result {ss_hot ss_hot ss_cold ss_cold}

test pick-garbled {a value that is not a number fails} -body {
    swelt::size::pick [list [dict create corner tt value nan]] value max
} -returnCodes error -result {pick: value is not a number: 'nan'}

test pick-empty {nothing to pick from fails} -body {
    swelt::size::pick {} value max
} -returnCodes error -result {pick: nothing to pick from}

test worst-device-orders {the corner with the least VDS over VDSsat is found in either order} -body {
    set a [dict create name xm2 vds 0.60 vdsat 0.10]
    set b [dict create name xm2 vds 0.40 vdsat 0.12]
    list [dict get [swelt::size::worst_devices [dict create tt [list $a] ss_cold [list $b]]] xm2 vds] \
        [dict get [swelt::size::worst_devices [dict create ss_cold [list $b] tt [list $a]]] xm2 vds]
} -result {0.40 0.40}

# level shift, from passives of the kind that the sizing measures
proc passives {slope offset} {
    set result {}
    foreach corner {tt ss_cold ss_hot ff_hot ff_cold} {
        dict set result $corner [dict create slope $slope offset $offset r_zero 883e3 c_zero 2.95e-12 c_shift 0.81e-12]
    }
    return $result
}

test shift-centred {the segment length balances the two margins of the gate window} -body {
    set result [swelt::size::shift [swelt::size::specification $limits] [swelt::size::regulator $choices] [passives 1000 1000]]
    list [dict get $result length] [expr {[dict get $result margin] > 0.05}]
} -result {54 1}

test shift-no-window {a window that no length meets names the two rows} -body {
    set regulator [swelt::size::regulator $choices]
    dict set regulator window vg_min 0.3
    swelt::size::shift [swelt::size::specification $limits] $regulator [passives 1000 1000]
} -returnCodes error -match glob -result {no length of res_high_po_0p35 meets both ends of the gate window*rows vg_min and vg_max bind}

# pull-downs and pull-up
test pulldown-over-budget {a budget that no count meets names the buffer_current row} -body {
    set regulator [swelt::size::regulator $choices]
    dict set regulator buffer current_budget 5e-6
    set pass [swelt::size::pass_sizes $regulator 168 0.22]
    set pair [dict create device pfet_01v8_lvt width 20 length 0.5 count 4]
    swelt::size::pulldown [swelt::size::specification $limits] $regulator $pair 56 [passives 1000 1000] $pass
} -returnCodes error -match glob -result {no pull-down count keeps the buffer inside its budget*row buffer_current binds}

test pulldown-p3-short {a p3 target above what the budget allows names the p3 row} -body {
    set regulator [swelt::size::regulator $choices]
    dict set regulator loop p3_ratio 50
    set pass [swelt::size::pass_sizes $regulator 168 0.22]
    set pair [dict create device pfet_01v8_lvt width 20 length 0.5 count 4]
    swelt::size::pulldown [swelt::size::specification $limits] $regulator $pair 56 [passives 1000 1000] $pass
} -returnCodes error -match glob -result {p3 from equation (3) is * with 4 pull-downs*so row p3 binds}

test pulldown-weak-pullup {a pull-up of 0.42/0.5 um, the planted fault shrink_m4, is refused on the p3 row} -body {
    set regulator [swelt::size::regulator $choices]
    dict set regulator buffer pullup {pfet_01v8 0.42 0.5}
    set pass [swelt::size::pass_sizes $regulator 168 0.22]
    set pair [dict create device pfet_01v8_lvt width 20 length 0.5 count 4]
    swelt::size::pulldown [swelt::size::specification $limits] $regulator $pair 56 [passives 1000 1000] $pass
} -returnCodes error -match glob -result {p3 from equation (3) is 0.* MHz at * so row p3 binds}

# benches of the comparison
test bench-parameters {a bench takes the corner's models, the cells and its parameters} -body {
    set corner [dict create name ss_cold process ss temp -40 vdd 1.62 res high cap high]
    set text [swelt::size::bench_deck $top /cells buffer $corner {vdd 1.62 load_ma 10}]
    list [regexp -line {^\.param vdd=1.62 load_ma=10 } $text] [regexp {parameters_res_high} $text] \
        [regexp -line {^\.include /cells/ldo_pass.spice$} $text] [regexp -line {^\.lib } $text]
} -result {1 1 1 0}

test bench-missing-parameter {a parameter that the bench does not have fails} -body {
    set corner [dict create name tt process tt temp 27 vdd 1.8]
    swelt::size::bench_deck $top /cells buffer $corner {rload 120}
} -returnCodes error -match glob -result {*buffer.sp has no parameter rload on a .param line}

test bench-missing {a missing bench fails} -body {
    swelt::size::bench_deck $top /cells nobench [dict create name tt process tt temp 27 vdd 1.8] {}
} -returnCodes error -match glob -result {no bench *nobench.sp}

# the command
test command-no-partial-output {a bad specification leaves no sizing behind, not even an earlier one} -body {
    set out [file join $scratch bad]
    swelt::ngspice::write_text [file join $out ldo_pass.tcl] "stale\n"
    lassign [size_command -limits [variant $limits negative.toml {load_ma = [0, 5], vdd} {load_ma = [-1, 5], vdd}] -out $out] code output
    list $code [regexp {negative} $output] [file exists [file join $out ldo_pass.tcl]] [file exists [file join $out report.txt]]
} -result {1 1 0 0}

test command-usage {an unknown option fails} -body {
    lindex [size_command -nothing 1] 0
} -result 1

# the sizing of the project's specification, once for the tests below
set sized [swelt::size::run $limits $choices [file join $scratch runs]]

test sized-buffer {the tool chooses 56 um for the shift, the override keeps 54 um, and four pull-downs} -body {
    list [dict get $sized shift_result length] [dict get $sized buffer shift] [dict get $sized buffer pulldown] \
        [lrange [lindex [dict get $sized overrides] 0] 0 2]
} -result {56 {res_high_po_0p35 54 8} {nfet_01v8 1 1 4} {buffer.shift 56 54}}

test sized-report-override {the report prints the override beside the tool's value} -body {
    set report [swelt::size::report $sized signoff/ldo.limits.toml spec/regulator.tcl]
    regexp {buffer.shift: 54 in place of the tool's 56, because } $report
} -result 1

test sized-files-first-line {each sizing file names its generator on its first line} -body {
    set files [swelt::size::sizing_files $sized signoff/ldo.limits.toml spec/regulator.tcl]
    lsort -unique [lmap {name text} $files {lindex [split $text \n] 0}]
} -result {{# generated by tool/swelt size from signoff/ldo.limits.toml and spec/regulator.tcl}}

test sized-committed {the committed sizing files are the tool's output} -body {
    set files [swelt::size::sizing_files $sized signoff/ldo.limits.toml spec/regulator.tcl]
    list [expr {[dict get $files ldo_pass.tcl] eq [swelt::ngspice::read_text [file join $top spec ldo_pass.tcl]]}] \
        [expr {[dict get $files ldo_buffer.tcl] eq [swelt::ngspice::read_text [file join $top spec ldo_buffer.tcl]]}]
} -result {1 1}

# second simulation of the report's drain currents: M4 and the pull-downs at tt and 5 mA
test device-currents {the report's currents of M4 and the pull-downs agree with an operating point of the cells within 10%} -body {
    set devices [dict get $sized devices tt]
    set m4 [lsearch -inline -index 1 [lmap d $devices {list $d [dict get $d name]}] xm4]
    set m2 [lsearch -inline -index 1 [lmap d $devices {list $d [dict get $d name]}] xm2]
    set corner [dict get [swelt::size::specification $limits] corners tt]
    set text [swelt::size::bench_deck $top [file join $top cells] buffer $corner {vdd 1.8 load_ma 5}]
    set probe "let i4 = @m.xbuffer1.xm4.msky130_fd_pr__pfet_01v8\[id\]\necho \"m4_a = \$&i4\"\n"
    foreach letter {a b c d} {
        append probe "let i2$letter = @m.xbuffer1.xm2$letter.msky130_fd_pr__nfet_01v8\[id\]\n"
    }
    append probe "let i2 = i2a + i2b + i2c + i2d\necho \"m2_a = \$&i2\"\n"
    if {![regsub -line {^op$} $text [string map {\\ \\\\ & \\&} "op\n$probe"] text]} {error "no op line in the bench"}
    set output [swelt::ngspice::run [file join $scratch currents] currents $text]
    set measured [swelt::predict::figures $output {m4_a m2_a}]
    list [expr {abs([dict get [lindex $m4 0] id] / abs([dict get $measured m4_a]) - 1) < 0.1}] \
        [expr {abs([dict get [lindex $m2 0] id] / abs([dict get $measured m2_a]) - 1) < 0.1}]
} -result {1 1}

# second simulation of the report's r_o of the super source follower, at tt and an input of 0.7 V
test super-follower-second-simulation {the super source follower's r_o of the report agrees with its bench within a factor of 1.5} -body {
    set followers [dict get $sized followers]
    set netlist [file join $scratch buffer_super.spice]
    swelt::buffers::write_text $netlist [swelt::buffers::netlist $top super $followers]
    set corner [dict create name tt process tt temp 27 vdd 1.8]
    set deck [swelt::buffers::bench $top super $corner $followers {0.7000} $netlist]
    set point [lindex [swelt::buffers::parse [swelt::ngspice::run [file join $scratch super] super $deck] {0.7000}] 0]
    set shunt [dict get $followers shunt]
    set gm3 [dict get [swelt::tables::lookup tt nfet_01v8 [dict get $shunt l] [dict get $shunt w] \
        [dict get $followers shunt_vgs] 0.9 0] gm]
    set predicted [swelt::equations::super_follower_ro [dict get $followers m1_gm] $gm3 [expr {1.0 / [dict get $followers m1_gds]}]]
    set ratio [expr {[dict get $point ro] / $predicted}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

test vdsat-hand {VDSsat of the report is 2 ID / gm of the same table point} -body {
    set device [lindex [dict get $sized devices tt] 0]
    set point [swelt::tables::lookup tt nfet_01v8 2 2 [dict get $device vgs] [dict get $device vds] 0]
    format %.4f [expr {[dict get $device vdsat] - 2 * [dict get $point id] / [dict get $point gm]}]
} -result 0.0000

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
