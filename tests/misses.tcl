#!/usr/bin/env tclsh
# cases that fail on the present design and stand as listed misses in signoff/pending;
# make tests prints their results but does not stop on them
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]

# todo:amp_floor, 0.211 V at ss_cold in make headroom
test amp-floor-limit {the output branch of the amplifier keeps its gain down to 0.10 V at ss_cold} -body {
    set output [exec tclsh [file join $top sweeps headroom run.tcl] \
        [file join $top sweeps headroom amp_floor.sp]]
    if {![regexp {ss_cold floor vin=1.62 floor_v = ([-+0-9.eE]+)} $output -> floor]} {
        error "no ss_cold floor in: $output"
    }
    expr {$floor <= 0.10}
} -result 1

set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "listed misses: $failed of $total cases fail, each stands in signoff/pending"
exit [expr {$failed > 0}]
