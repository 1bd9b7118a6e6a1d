#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
lappend auto_path [file join $top tool lib]
package require swelt::mismatch
set cases [file join $tests cases mismatch]
set scratch [file join $top build tests mismatch]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    global cases
    swelt::mismatch::read_file [file join $cases $name] case
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# tool/swelt mismatch with ngspice replaced by a script that answers the
# operating point with gm = 10 uS and sample k with +value or -value by its parity
proc fake_run {folder value args} {
    global top scratch
    set bin [file join $scratch bin]
    file mkdir $bin
    swelt::mismatch::write_file [file join $bin ngspice] [string map [list VALUE $value] {#!/usr/bin/env tclsh
set channel [open [lindex $argv end]]
set deck [read $channel]
close $channel
foreach line [split $deck \n] {
    if {[regexp {^print (\S+)} $line -> name]} {puts "$name = 1e-05"}
    if {[regexp {^setseed (\d+)} $line -> seed]} {
        set value VALUE
        if {$value ne "nan" && $seed % 2} {set value [expr {-$value}]}
        puts "vout_error_pct = $value"
    }
}
}]
    file attributes [file join $bin ngspice] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set failed [catch {exec [file join $top tool swelt] mismatch -out $folder {*}$args 2>@1} output]
    set ::env(PATH) $path
    return [list $failed $output]
}

# cells of the project, one of them with a change
proc cells_with {folder cell from to} {
    global top
    file mkdir $folder
    foreach name {ldo_core ldo_buffer ldo_pass} {
        set text [swelt::mismatch::read_file [file join $top cells $name.spice] cell]
        if {$name eq $cell} {set text [string map [list $from $to] $text]}
        swelt::mismatch::write_file [file join $folder $name.spice] $text
    }
    return $folder
}

# reading the cells
test devices-read {kit devices are read with their kind, sizes and lines, continuations joined} -body {
    set devices [swelt::mismatch::devices [read_case cell.spice] ldo_core]
    list [dict keys $devices] [dict get $devices xns1a kind] [dict get $devices xns1a w] \
        [dict get $devices xns1a first] [dict get $devices xns1a last] [dict get $devices xcc1 kind] \
        [dict get $devices xrd1 kind]
} -result {{xe1a xe2a xns1a xns2a xrd1 xcc1} fet 20 4 5 capacitor resistor}

test devices-twice {an instance named twice in a cell fails} -body {
    swelt::mismatch::devices "xa a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\nxa a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n" ldo_core
} -returnCodes error -result {xa appears twice in ldo_core}

test quieten-outside {every kit device outside the group gets mult=1e12, replacing its own mult} -body {
    set text [read_case cell.spice]
    set quiet [swelt::mismatch::quieten $text [swelt::mismatch::devices $text ldo_core] {xe1a xe2a}]
    lmap line [split $quiet \n] {
        if {![regexp {^(x\w+|\+)} $line]} continue
        list [lindex $line 0] [regexp -all {mult=} $line] [regexp {mult=1e12$} $line]
    }
} -result {{xe1a 0 0} {xe2a 0 0} {xns1a 0 0} {+ 1 1} {xns2a 1 1} {xrd1 1 1} {xcc1 0 0} {xbuffer 0 0}}

# groups
set table {
    pair   ldo_core yes {xe1* xe2*}
    sinks  ldo_core yes {xns*}
    rest   ldo_core no  {xrd*}
}
set inventory [dict create ldo_core [swelt::mismatch::devices [read_case cell.spice] ldo_core]]

test assign-groups {each device falls in its group and capacitors in none} -body {
    swelt::mismatch::assign $table $inventory
} -result {pair {ldo_core {xe1a xe2a}} sinks {ldo_core {xns1a xns2a}} rest {ldo_core xrd1}}

test assign-none {a device in no group fails} -body {
    swelt::mismatch::assign [lrange $table 0 7] $inventory
} -returnCodes error -result {xrd1 of ldo_core falls in no group}

test assign-two {a device in two groups fails} -body {
    swelt::mismatch::assign [concat $table {inputs ldo_core no {xe1*}}] $inventory
} -returnCodes error -result {xe1a of ldo_core falls in two groups or more: pair, inputs}

test assign-empty {a pattern that matches no device fails} -body {
    swelt::mismatch::assign [concat $table {tail ldo_core no {xpt*}}] $inventory
} -returnCodes error -result {pattern xpt* of group tail matches no device of ldo_core}

test assign-cells {the tool's own groups cover every device of the committed cells once} -body {
    set project {}
    foreach cell $swelt::mismatch::cells {
        set text [swelt::mismatch::read_file [file join $top cells $cell.spice] cell]
        dict set project $cell [swelt::mismatch::devices $text $cell]
    }
    set members [swelt::mismatch::assign $swelt::mismatch::groups $project]
    list [lindex [dict get $members cascodes] 1] [lindex [dict get $members pair] 1]
} -result {{xcn1 xcn2 xpc1 xpc2} {xe1a xe1b xe1c xe1d xe2a xe2b xe2c xe2d}}

# decks
set includes {ldo_buffer /copies/ldo_buffer.spice ldo_pass /copies/ldo_pass.spice ldo_core /copies/ldo_core.spice}
set parameters {vdd 1.8 load_ma 1 code 31}

test deck-made {the bench gets tt_mm, the copies, the code and one measurement for each seed} -body {
    set bench [read_case bench.sp]
    set body [swelt::mismatch::sample_control [swelt::mismatch::control $bench bench.sp] {5 6}]
    set text [swelt::mismatch::deck $bench bench.sp ".lib /kit/sky130.lib.spice tt_mm" $includes $parameters $body]
    list [regexp -line {^\.lib /kit/sky130.lib.spice tt_mm$} $text] \
        [regexp -all -line {^\.include /copies/ldo_\w+\.spice$} $text] \
        [regexp -line {^\.param vdd=1.8 load_ma=1 code=31$} $text] \
        [regexp -all -line {^set num_threads=1$} $text] \
        [regexp -all -line {^setseed [56]\nreset\ndestroy all\necho "seed = [56]"\nop$} $text] \
        [regexp -all -line {^echo "vout_error_pct} $text] [regexp {option seed} $text]
} -result {1 3 1 1 2 2 0}

test deck-no-lib {a bench without a .lib line fails} -body {
    swelt::mismatch::deck [read_case no_lib.sp] no_lib.sp .lib $includes $parameters op
} -returnCodes error -result {no_lib.sp has no .lib line}

test deck-include-twice {a bench that includes a cell twice fails} -body {
    swelt::mismatch::deck [read_case pass_twice.sp] pass_twice.sp .lib $includes $parameters op
} -returnCodes error -result {pass_twice.sp must include ldo_pass.spice exactly once, not 2 times}

test deck-include-missing {a bench that does not include a cell fails} -body {
    swelt::mismatch::deck [read_case no_buffer.sp] no_buffer.sp .lib $includes $parameters op
} -returnCodes error -result {no_buffer.sp must include ldo_buffer.spice exactly once, not 0 times}

test deck-parameter {a bench without the code parameter fails} -body {
    swelt::mismatch::deck [read_case bench.sp] bench.sp .lib $includes {step 3} op
} -returnCodes error -result {bench.sp must set step exactly once in its .param lines}

test core-instance {the bench's instance of ldo_core is found} -body {
    swelt::mismatch::core_instance [read_case bench.sp] bench.sp
} -result xcore

test chunks-split {seeds are split into runs of 20 at most} -body {
    lmap seeds [swelt::mismatch::chunks 3 45] {list [lindex $seeds 0] [lindex $seeds end] [llength $seeds]}
} -result {{3 22 20} {23 42 20} {43 47 5}}

# ngspice output
test samples-read {the values of vout_error_pct are read in order} -body {
    swelt::mismatch::samples "seed = 1\nvout_error_pct = -0.07\nseed = 2\nvout_error_pct = 1.5e-2\n" 2
} -result {-0.07 1.5e-2}

test samples-none {an output without vout_error_pct fails} -body {
    swelt::mismatch::samples [read_case garbled_output.txt] 1
} -returnCodes error -result {no vout_error_pct in the ngspice output}

test samples-nan {a value printed as nan fails} -body {
    swelt::mismatch::samples [read_case nan_output.txt] 2
} -returnCodes error -result {vout_error_pct is not a number: 'nan'}

test samples-empty {a value left empty by a failed op fails} -body {
    swelt::mismatch::samples "vout_error_pct = \n" 1
} -returnCodes error -result {vout_error_pct is not a number: ''}

test samples-short {fewer values than samples fail} -body {
    swelt::mismatch::samples "vout_error_pct = 0.1\n" 2
} -returnCodes error -result {ngspice printed vout_error_pct 1 times for 2 samples}

test gm-read {gm of each instance asked for is read from print lines} -body {
    swelt::mismatch::gm_values "@m.xcore.xe1a.msky130_fd_pr__pfet_01v8_lvt\[gm\] = 6.436707e-06\n@m.xcore.xns1a.msky130_fd_pr__nfet_01v8\[gm\] = 1.551139e-05\n" xcore {xe1a xns1a}
} -result {xe1a 6.436707e-06 xns1a 1.551139e-05}

test gm-missing {an instance without a gm line fails} -body {
    swelt::mismatch::gm_values "@m.xcore.xe1a.msky130_fd_pr__pfet_01v8_lvt\[gm\] = 6.4e-06\n" xcore {xe1a xpm1a}
} -returnCodes error -result {no gm of xpm1a in the ngspice output}

# matching constants and the hand calculation
test constants-read {matching constants are read as numbers from models_global.spice} -body {
    swelt::mismatch::constants [file join $cases models_global.spice] {nfet_01v8 pfet_01v8}
} -result {nfet_01v8 3.356e-03 pfet_01v8 5.856e-03}

test constants-missing {a matching constant not in models_global.spice fails} -body {
    swelt::mismatch::constants [file join $cases models_global.spice] {nfet_01v8 pfet_01v8_lvt}
} -returnCodes error -match glob -result {no matching constant sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt in *models_global.spice}

test constants-expression {a matching constant that is no number fails} -body {
    swelt::mismatch::constants [file join $cases models_global.spice] {pfet_01v8_hvt}
} -returnCodes error -match glob -result {*is not a positive number: '{sw_x}'}

test constants-nokit {a kit without models_global.spice fails} -body {
    swelt::mismatch::constants [file join $scratch nokit models_global.spice] {nfet_01v8}
} -returnCodes error -match glob -result {no matching constants *nokit*}

test hand-sigma {sigma of VOUT is sigma_VT times gm_i/gm_ea, summed in squares, over beta} -body {
    set devices {xa {device nfet_01v8 w 4 l 1} xb {device nfet_01v8 w 1 l 1}}
    set gm {xa 2e-5 xb 1e-5}
    # xa has 1 mV at twice gm_ea and xb 2 mV at gm_ea, so sqrt(4 + 4) mV over beta
    format %.6f [expr {[swelt::mismatch::hand {xa xb} $devices $gm {nfet_01v8 2e-3} 1e-5 0.5] * 1e3}]
} -result [format %.6f [expr {sqrt(8) / 0.5}]]

# statistics, shares and the budget
test sigma-sample {the sigma is that of a sample, over n - 1} -body {
    format %.6f [swelt::mismatch::sigma {1 2 3 4}]
} -result 1.290994

test sigma-one {one sample has no sigma} -body {
    swelt::mismatch::sigma {0.1}
} -returnCodes error -result {a sigma needs two samples or more, not 1}

test shares-largest {the largest share is picked with unequal sigmas in either order} -body {
    set first [swelt::mismatch::shares {sinks 0.3 mirror 0.1}]
    set second [swelt::mismatch::shares {mirror 0.1 sinks 0.3}]
    list [swelt::mismatch::largest $first] [swelt::mismatch::largest $second] \
        [format %.3f [dict get $first sinks]] [format %.3f [dict get $second mirror]]
} -result {sinks sinks 0.900 0.100}

test shares-close {a share just larger than another is picked in either order} -body {
    list [swelt::mismatch::largest [swelt::mismatch::shares {a 0.2001 b 0.2}]] \
        [swelt::mismatch::largest [swelt::mismatch::shares {b 0.2 a 0.2001}]]
} -result {a a}

test shares-zero {groups that do not vary VOUT have no shares} -body {
    swelt::mismatch::shares {a 0 b 0}
} -returnCodes error -result {no group varies VOUT}

test rss-sum {the root sum of squares of the groups} -body {
    swelt::mismatch::rss {a 0.3 b 0.4}
} -result 0.5

test budget-past {a sigma just past the budget is over it} -body {
    swelt::mismatch::over_budget {0 0.1 31 0.1501} 0.15
} -result 31

test budget-inside {a sigma just inside the budget is not over it} -body {
    swelt::mismatch::over_budget {0 0.1 31 0.1499} 0.15
} -result {}

test budget-garbled {a budget that is no positive number fails} -body {
    swelt::mismatch::over_budget {0 0.1} -1
} -returnCodes error -result {the budget must be a positive percentage, not '-1'}

test table-figures {the table names the largest share and prints its figures for a machine} -body {
    set text [swelt::mismatch::table 0 40 {pair 0.05 sinks 0.1} 0.12 {pair 4e-4 sinks {}} {pair 8 sinks 12 all 20}]
    lsearch -all -inline -regexp [split $text \n] {^(largest|rss_ratio|hand)}
} -result [list "rss_ratio_code0 = [format %.3f [expr {hypot(0.05, 0.1) / 0.12}]]" \
    largest_code0\ =\ sinks largest_share_code0\ =\ 0.800 {hand_mv_code0 = not computed} {hand_ratio_code0 = not computed}]

# the command, with ngspice replaced
test command-budget-inside {a sigma of all just inside the budget passes} -body {
    # two samples of +-0.1/sqrt(2) give a sigma of 0.1 %
    lassign [fake_run [file join $scratch fake_inside] [expr {0.1 / sqrt(2)}] -samples 2 -codes 0 -budget 0.1001] failed output
    list $failed [regexp {sigma_all_pct_code0 = 0.1\n} $output] [file exists [file join $scratch fake_inside report.txt]]
} -result {0 1 1}

test command-budget-past {a sigma of all just past the budget exits non-zero with a message} -body {
    lassign [fake_run [file join $scratch fake_past] [expr {0.1 / sqrt(2)}] -samples 2 -codes {0 31} -budget 0.0999] failed output
    list $failed [regexp {the budget of 0.0999 % is exceeded at code 0, 31} $output]
} -result {1 1}

test command-nan {an ngspice output of nan fails with no report} -body {
    set folder [file join $scratch fake_nan]
    swelt::mismatch::write_file [file join $folder report.txt] "an old report\n"
    lassign [fake_run $folder nan -samples 2 -codes 0] failed output
    list $failed [regexp {vout_error_pct is not a number: 'nan'} $output] [file exists [file join $folder report.txt]]
} -result {1 1 0}

test command-missing-cell {a missing cell fails with no report} -body {
    set folder [file join $scratch missing_cell]
    file mkdir [file join $folder cells]
    lassign [fake_run $folder 0.1 -cells [file join $folder cells]] failed output
    list $failed [string match "*no cell *ldo_core.spice*" $output] [file exists [file join $folder report.txt]]
} -result {1 1 0}

test command-missing-bench {a missing bench fails} -body {
    lassign [fake_run [file join $scratch missing_bench] 0.1 -bench [file join $scratch nowhere.sp]] failed output
    list $failed [string match "*no bench *nowhere.sp*" $output]
} -result {1 1}

test command-stray {a device of the cells in no group fails} -body {
    set cells [cells_with [file join $scratch stray cells] ldo_core "xnbx IBIAS" "xspare IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxnbx IBIAS"]
    lassign [fake_run [file join $scratch stray] 0.1 -cells $cells] failed output
    list $failed [string match "*xspare of ldo_core falls in no group*" $output]
} -result {1 1}

test command-nokit {a kit that is not there fails} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $scratch nokit]
    lassign [fake_run [file join $scratch nokit_run] 0.1] failed output
    unset ::env(PDK_ROOT)
    array set ::env $saved
    list $failed [string match "*no sky130A models at *nokit*" $output]
} -result {1 1}

# ngspice on the committed cells: the two largest groups and all at code 0
test ngspice-budget {the groups' root sum of squares and the hand calculation lie within 2x} -body {
    set folder [file join $scratch ngspice]
    set jobs [expr {[info exists ::env(SWELT_JOBS)] ? $::env(SWELT_JOBS) : 2}]
    set started [clock seconds]
    set failed [catch {exec env SWELT_JOBS=[expr {min($jobs, 2)}] [file join $top tool swelt] mismatch \
        -groups {sinks mirror} -codes 0 -samples 16 -out $folder 2>@1} output]
    puts "ngspice-budget: [expr {[clock seconds] - $started}] s"
    if {$failed} {error $output}
    regexp {rss_ratio_code0 = (\S+)} $output -> rss
    regexp {hand_ratio_code0 = (\S+)} $output -> hand
    list [expr {$rss > 0.5 && $rss < 2}] [expr {$hand > 0.5 && $hand < 2}] [file exists [file join $folder report.txt]]
} -result {1 1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
