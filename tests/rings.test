#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
set scratch [file join $top build tests rings]
file delete -force $scratch
file mkdir $scratch
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python [file join $tests cases ring_cases.py] $scratch

proc rings {args} {
    global python top
    set code [catch {exec $python [file join $top layout rings.py] {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} {
    global scratch
    return [file join $scratch $name.gds]
}

test closed {an nmos inside a closed, tied substrate ring passes} -body {
    lassign [rings [case closed]] code output
    list $code [regexp {substrate ring of closed .* 4 contacts, 1 devices, closed} $output]
} -result {0 1}

test abutting {a ring of bars that only touch is closed} -body {
    lindex [rings [case abutting]] 0
} -result 0

test gap {a ring whose bar stops 1 nm short fails as a gap} -body {
    lassign [rings [case gap]] code output
    list $code [regexp {is in a substrate ring with a gap} $output] [regexp {is not a closed ring} $output]
} -result {1 1 1}

test no-ring {an nmos with no ring fails} -body {
    lassign [rings [case none]] code output
    list $code [regexp {is outside every substrate ring} $output]
} -result {1 1}

test untied {a closed ring with no contact fails} -body {
    lassign [rings [case untied]] code output
    list $code [regexp {has no tap contact} $output]
} -result {1 1}

test straddle {a device that crosses its ring is outside it} -body {
    lassign [rings [case straddle]] code output
    list $code [regexp {is outside every substrate ring} $output]
} -result {1 1}

test pmos-wrong-kind {a pmos in a substrate ring only fails} -body {
    lassign [rings [case pmos_substrate]] code output
    list $code [regexp {pmos .* is outside every nwell ring} $output]
} -result {1 1}

test pmos-nwell {a pmos inside a closed n-well tie ring passes} -body {
    lassign [rings [case pmos_nwell]] code output
    list $code [regexp {nwell ring of pmos_nwell .* 1 devices, closed} $output]
} -result {0 1}

test half-well {a diffusion across the edge of an n-well fails} -body {
    lassign [rings [case half_well]] code output
    list $code [regexp {^FAIL .*diffusion at .* crosses the edge of an n-well} $output]
} -result {1 1}

test nested-both-orders {a device in two rings belongs to the inner one, whichever is drawn first} -body {
    set found {}
    foreach name {nested_outer_first nested_inner_first} {
        lassign [rings [case $name]] code output
        lappend found $code [regexp {\(-2.000, -2.000\) to \(4.000, 3.000\), 4 contacts, 1 devices} $output] \
            [regexp {\(-4.000, -4.000\) to \(6.000, 5.000\), 4 contacts, 0 devices} $output]
    }
    set found
} -result {0 1 1 0 1 1}

test missing {a missing GDS fails} -body {
    lassign [rings [file join $scratch absent.gds]] code output
    list $code [regexp {^FAIL .*Unable to open file} $output]
} -result {1 1}

test garbled {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel [string repeat "not a stream file\n" 20]
    close $channel
    lassign [rings $path] code output
    list $code [regexp {^FAIL .*unknown format} $output]
} -result {1 1}

test truncated {a GDS cut short fails} -body {
    set channel [open [case closed] rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] - 40}]]
    close $channel
    lassign [rings $path] code output
    list $code [regexp {^FAIL .*end-of-file} $output]
} -result {1 1}

test one-bad-of-two {a good GDS does not hide a bad one after it} -body {
    lassign [rings [case closed] [case none]] code output
    list $code [regexp {PASS .*closed.gds} $output] [regexp {FAIL .*none.gds} $output]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
