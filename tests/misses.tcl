#!/usr/bin/env tclsh
# cases that fail on the present design and stand as listed misses in signoff/pending;
# make tests prints their results but does not stop on them
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]

# todo:amp_floor, 0.166 V at ss_cold in make headroom
test amp-floor-limit {the output branch of the amplifier keeps its gain down to 0.10 V at ss_cold} -body {
    set output [exec tclsh [file join $top sweeps headroom run.tcl] \
        [file join $top sweeps headroom amp_floor.sp]]
    if {![regexp {ss_cold floor vin=1.62 floor_v = ([-+0-9.eE]+)} $output -> floor]} {
        error "no ss_cold floor in: $output"
    }
    expr {$floor <= 0.10}
} -result 1

# todo:loop_model_mid_load, 7 to 11 degrees optimistic at 1 mA in the wide comparison
test loop-model-mid-load {the loop model lies within 5 degrees of the stability bench at ss_cold, 1 mA and code 31} -body {
    set out [file join $top build tests loop_mid_load]
    catch {exec tclsh [file join $top tool swelt] loop -compare -corners ss_cold -loads 1 -codes 31 -out $out 2>@1} output
    if {![regexp {pm_deg\s+\S+\s+\S+\s+(\S+) (pass|fail)} $output -> difference verdict]} {
        error "no margin comparison in: $output"
    }
    set verdict
} -result pass

# todo:core_predictions, the comparison that make writes with tool/swelt size -compare
test core-predictions {every prediction of ldo_core lies within a factor of 1.5 or 5 degrees of its bench} -body {
    set path [file join $top build sizing core_compare.txt]
    if {![file isfile $path]} {error "no $path, run make"}
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    if {[llength $lines] == 0} {error "no comparison in $path"}
    set failed {}
    foreach line $lines {
        set fields [lmap field [split [string map {" | " \x1f} $line] \x1f] {lindex $field 0}]
        if {[llength $fields] != 6} {error "cannot read '$line'"}
        if {[lindex $fields 5] eq "fail"} {lappend failed "[lindex $fields 0] [lindex $fields 1]"}
    }
    join $failed {; }
} -result {}

set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "listed misses: $failed of $total cases fail, each stands in signoff/pending"
exit [expr {$failed > 0}]
