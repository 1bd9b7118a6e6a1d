#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set tool [file join $root tool]
set scratch [file join $root build tests buffers]
lappend auto_path [file join $tool lib]
source [file join $tool buffers.tcl]

proc read_case {name} {
    swelt::buffers::read_text [file join $::tests cases $name]
}

# curves in order, dual below super below follower
proc curves {args} {
    set result [dict create \
        dual {200 210 220} \
        super {800 700 600} \
        follower {28000 28100 28200}]
    foreach {name index value} $args {
        dict set result $name [lreplace [dict get $result $name] $index $index $value]
    }
    return $result
}

proc broken {curves} {
    lmap violation [swelt::buffers::violations {0.1 0.15 0.2} $curves] {
        lrange $violation 0 1
    }
}

test order-holds {curves in the order of Fig. 4 pass} -body {
    broken [curves]
} -result {}

test order-holds-any-key-order {the order of the curves in the dict does not matter} -body {
    set curves [curves]
    broken [dict create follower [dict get $curves follower] dual [dict get $curves dual] \
        super [dict get $curves super]]
} -result {}

test order-dual-above-super {a dual-loop value above the super source follower fails} -body {
    broken [curves dual 1 701]
} -result {{0.15 dual}}

test order-super-below-dual {a super source follower value below the dual-loop buffer fails} -body {
    broken [curves super 1 209]
} -result {{0.15 dual}}

test order-super-above-follower {a super source follower value above the follower fails} -body {
    broken [curves super 0 28001]
} -result {{0.1 super}}

test order-follower-below-super {a follower value below the super source follower fails} -body {
    broken [curves follower 2 599]
} -result {{0.2 super}}

test order-swap-reversed-keys {a swap fails with the curves given in the reverse order} -body {
    set curves [curves dual 2 650]
    broken [dict create follower [dict get $curves follower] super [dict get $curves super] \
        dual [dict get $curves dual]]
} -result {{0.2 dual}}

test order-all-reversed {every pair out of order fails at that point} -body {
    broken [curves dual 0 30000 follower 0 100]
} -result {{0.1 dual} {0.1 super}}

test order-equal-dual-super {equal dual-loop and super source follower values fail} -body {
    broken [curves dual 1 700]
} -result {{0.15 dual}}

test order-equal-super-follower {equal super source follower and follower values fail} -body {
    broken [curves super 2 28200]
} -result {{0.2 super}}

test order-just-below {a value just below the next curve passes} -body {
    broken [curves dual 1 699.999]
} -result {}

test order-missing-curve {a missing curve fails} -body {
    swelt::buffers::violations {0.1 0.15 0.2} [dict remove [curves] super]
} -returnCodes error -result {no curve of the super source follower}

test order-short-curve {a curve with fewer points fails} -body {
    swelt::buffers::violations {0.1 0.15 0.2} [dict set [curves] dual {200 210}]
} -returnCodes error -result {the dual-loop buffer has 2 points, 3 expected}

test order-not-a-number {a value that is not a number fails} -body {
    swelt::buffers::violations {0.1 0.15 0.2} [curves follower 1 abc]
} -returnCodes error -result {the source follower has a value that is not a number: 'abc'}

test order-nan {a NaN value fails} -body {
    swelt::buffers::violations {0.1 0.15 0.2} [curves super 1 NaN]
} -returnCodes error -match glob -result {the super source follower has a value that is not a number*}

# outputs of the three buffers at two points, the dual-loop one given
proc window_results {dual_out} {
    dict create dual [list {out 1.2} [list out $dual_out]] \
        super {{out 1.1} {out 1.5}} follower {{out 1.0} {out 1.4}}
}

test window-inside {an output just under VIN - 50 mV is ordered} -body {
    swelt::buffers::window 1.8 [window_results 1.749]
} -result {0 1}

test window-outside {an output just over VIN - 50 mV is left out of the ordering} -body {
    swelt::buffers::window 1.8 [window_results 1.751]
} -result {0}

test window-any-buffer {an output of any buffer over VIN - 50 mV leaves the point out} -body {
    set results [window_results 1.2]
    dict set results follower {{out 1.0} {out 1.76}}
    swelt::buffers::window 1.8 $results
} -result {0}

test window-garbled {an output that is not a number fails} -body {
    swelt::buffers::window 1.8 [window_results abc]
} -returnCodes error -match glob -result {*not a number*}

test shunt-at-share {a width exactly at 90% of the best gm/Id is taken} -body {
    swelt::buffers::pick_shunt {{4 0.65 15} {8 0.62 18} {16 0.58 20}} 0.9
} -result {8 0.62 18}

test shunt-below-share {a width just under 90% of the best gm/Id is passed over} -body {
    swelt::buffers::pick_shunt {{4 0.65 15} {8 0.62 17.99} {16 0.58 20}} 0.9
} -result {16 0.58 20}

test shunt-widths-descending {the narrowest width is taken with the candidates in descending order} -body {
    swelt::buffers::pick_shunt {{16 0.58 20} {8 0.62 19} {4 0.65 18.5}} 0.9
} -result {4 0.65 18.5}

test shunt-best-in-middle {a best gm/Id in the middle of the widths sets the limit} -body {
    list [swelt::buffers::pick_shunt {{4 0.65 15} {8 0.62 22} {16 0.58 19}} 0.9] \
        [swelt::buffers::pick_shunt {{4 0.65 15} {8 0.62 19} {16 0.58 22}} 0.9]
} -result {{8 0.62 22} {16 0.58 22}}

test shunt-none {no candidates fail} -body {
    swelt::buffers::pick_shunt {} 0.9
} -returnCodes error -result {no shunt candidates}

test shunt-garbled {a candidate with a value that is not a number fails} -body {
    swelt::buffers::pick_shunt {{4 0.65 15} {8 0.62 x}} 0.9
} -returnCodes error -result {shunt candidate '8 0.62 x' holds a value that is not a number}

test shunt-short {a candidate with a missing value fails} -body {
    swelt::buffers::pick_shunt {{4 0.65 15} {8 0.62}} 0.9
} -returnCodes error -result {cannot read shunt candidate '8 0.62'}

test parse-points {the points of a run are read in order} -body {
    set points [swelt::buffers::parse [read_case buffers_output.txt] {0.1000 0.7500 1.4000}]
    lmap point $points {list [dict get $point in] [dict get $point ro] [dict get $point gain]}
} -result {{0.1000 27889.1 0.946415} {0.7500 28235.2 0.964744} {1.4000 26770 0.733274}}

test parse-missing-line {a missing point fails} -body {
    set text [regsub {buffers_point in_v = 0.7500[^\n]*\n} [read_case buffers_output.txt] {}]
    swelt::buffers::parse $text {0.1000 0.7500 1.4000}
} -returnCodes error -result {2 points in the output, 3 expected}

test parse-garbled-line {a garbled point fails} -body {
    set text [string map {{ro_ohm = 28235.2} {ro_ohm = 28235.2.1}} [read_case buffers_output.txt]]
    swelt::buffers::parse $text {0.1000 0.7500 1.4000}
} -returnCodes error -match glob -result {cannot read 'buffers_point in_v = 0.7500*}

test parse-truncated-line {a point cut short fails} -body {
    set text [regsub {(buffers_point in_v = 1.4000 out_v = 1.70573)[^\n]*} [read_case buffers_output.txt] {\1}]
    swelt::buffers::parse $text {0.1000 0.7500 1.4000}
} -returnCodes error -match glob -result {cannot read 'buffers_point in_v = 1.4000*}

test parse-wrong-input {a point at another input voltage fails} -body {
    swelt::buffers::parse [read_case buffers_output.txt] {0.1000 0.8000 1.4000}
} -returnCodes error -result {point at 0.7500 V where 0.8000 V was expected}

test parse-empty {an output with no points fails} -body {
    swelt::buffers::parse "" {0.1000}
} -returnCodes error -result {0 points in the output, 1 expected}

test clipped-limit {a gain just under 0.5 is clipped, just over is not} -body {
    list [swelt::buffers::clipped 0.499] [swelt::buffers::clipped 0.501]
} -result {1 0}

test inputs-tt {the sweep at 1.8 V runs from 0.1 V to 1.4 V in 50 mV steps} -body {
    set values [swelt::buffers::inputs 1.8]
    list [llength $values] [lindex $values 0] [lindex $values end] [lindex $values 1]
} -result {27 0.1000 1.4000 0.1500}

test inputs-step-limit {no step exceeds 50 mV where the range is not a whole number of steps} -body {
    set values [swelt::buffers::inputs 1.62]
    set steps [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {expr {$high - $low}}]
    list [lindex $values end] [expr {[tcl::mathfunc::max {*}$steps] <= 0.05}] \
        [expr {[tcl::mathfunc::max {*}$steps] > 0.048}]
} -result {1.2200 1 1}

test inputs-no-range {a supply that leaves no input range fails} -body {
    swelt::buffers::inputs 0.5
} -returnCodes error -result {VIN of 0.5 V leaves no input range}

test cell-m1 {M1 is read from the project's buffer} -body {
    set device [swelt::buffers::cell_device [file join $root cells ldo_buffer.spice] xm1]
    list [dict get $device model] [dict get $device w] [dict get $device l]
} -result {sky130_fd_pr__pfet_01v8_lvt 20 0.5}

test cell-missing-instance {a cell without the instance fails} -body {
    swelt::buffers::cell_device [file join $root cells ldo_buffer.spice] xm9
} -returnCodes error -match glob -result {*ldo_buffer.spice: no instance xm9}

test cell-missing-file {a missing cell fails} -body {
    swelt::buffers::cell_device [file join $root cells nocell.spice] xm1
} -returnCodes error -match glob -result {no file *nocell.spice}

test netlist-first-line {a written netlist names its generator on its first line} -body {
    set sizing [dict create m1 [dict create model sky130_fd_pr__pfet_01v8_lvt w 20 l 0.5] \
        m1_units 2 shunt [dict create model sky130_fd_pr__nfet_01v8 w 4 l 1] shunt_units 4]
    set text [swelt::buffers::netlist $root super $sizing]
    list [lindex [split $text \n] 0] [regexp -all -line {^xmt[a-z] OUT PB VIN VIN} $text] \
        [regexp -all -line {^xm2[a-z] X IBIAS VSS VSS} $text] [regexp {@} $text]
} -result {{* buffer_super, generated by tool/buffers.tcl} 6 2 0}

set input [dict create model sky130_fd_pr__pfet_01v8_lvt w 20 l 0.5]

test size-missing-table {sizing at a corner without tables fails} -body {
    package require swelt::tables
    swelt::tables::directory [file join $tests cases tables slice]
    swelt::buffers::size $input 2e-6 ff_hot 1.98
} -returnCodes error -match glob -result {no folder for corner ff_hot in *}

test size-missing-length {sizing with no rows of M1's length in the table fails} -body {
    swelt::tables::directory [file join $tests cases tables slice]
    swelt::buffers::size $input 2e-6 ss_cold 1.62
} -returnCodes error -match glob -result {length 0.5 um is not in the table of pfet_01v8_lvt at ss_cold*}

# one run of the follower at tt, checked against an operating point of M1 alone
test follower-hand {r_o,buf of the follower at tt is 1/(gm1 + gds1) of M1 at the same current within 10%} -body {
    set m1 [swelt::buffers::cell_device [file join $root cells ldo_buffer.spice] xm1]
    set sizing [dict create m1 $m1 m1_units 2 unit 1e-6]
    set netlist [file join $scratch buffer_follower.spice]
    swelt::buffers::write_text $netlist [swelt::buffers::netlist $root follower $sizing]
    set inputs {0.3000 0.7000 1.1000}
    set corner [dict create name tt process tt temp 27 vdd 1.8]
    set deck [swelt::buffers::bench $root follower $corner $sizing $inputs $netlist]
    set output [swelt::ngspice::run [file join $scratch follower] follower $deck]
    set point [lindex [swelt::buffers::parse $output $inputs] 1]

    set model [dict get $m1 model]
    set text [string map [list @MODELS@ [swelt::ngspice::lib tt] @GATE@ 0.7 \
        @CURRENT@ [dict get $point m1] @M1@ [swelt::buffers::device_line $m1] \
        @MODEL@ $model] [read_case buffers_m1_op.sp]]
    set op [swelt::ngspice::run [file join $scratch m1_op] m1_op $text]
    if {![regexp {m1_point source_v = (\S+) gm = (\S+) gds = (\S+)} $op -> source gm gds]} {
        error "no operating point of M1"
    }
    set hand [expr {1.0 / ($gm + $gds)}]
    set ratio [expr {[dict get $point ro] / $hand}]
    list [expr {abs($ratio - 1) <= 0.1}] [expr {abs($source - [dict get $point out]) < 0.005}]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
