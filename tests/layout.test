#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join [file dirname $tests] layout lib.tcl]

# drops as {x low high net}
test drops-apart {drops of two nets 0.4 um apart may share their height} -body {
    check_drops {{10.0 -5.0 0.0 X1} {10.4 -5.0 0.0 X2}}
} -result {}

test drops-just-close {drops of two nets 0.39 um apart may not, in either order} -body {
    list [catch {check_drops {{10.0 -5.0 0.0 X1} {10.39 -5.0 0.0 X2}}} one] $one \
        [catch {check_drops {{10.39 -5.0 0.0 X2} {10.0 -5.0 0.0 X1}}} two] $two
} -result {1 {drops of X1 and X2 meet at x 10.000} 1 {drops of X1 and X2 meet at x 10.000}}

test drops-height-clear {drops on one line keep 0.14 um between their ends} -body {
    list [catch {check_drops {{10.0 -5.0 -2.0 X1} {10.0 -1.86 0.0 X2}}}] \
        [catch {check_drops {{10.0 -5.0 -2.0 X1} {10.0 -1.87 0.0 X2}}}]
} -result {0 1}

test drops-one-net {drops of one net may overlap} -body {
    check_drops {{10.0 -5.0 0.0 VSS} {10.1 -5.0 0.0 VSS}}
} -result {}

test drops-garbled {a drop whose x is not a number fails} -body {
    check_drops {{ten -5.0 0.0 X1} {10.1 -5.0 0.0 X2}}
} -returnCodes error -match glob -result {expected floating-point number but got "ten"}

test track-lines {tracks step down by the pitch and a dash leaves a gap} -body {
    track_lines {A - B C} -1.0 0.5
} -result {A -1.0 B -2.0 C -2.5}

test chain-odd {a chain of an odd count of segments would end on its far side} -body {
    chain {34 TS VSS 3} bottom left 0 0
} -returnCodes error -result {a chain of 3 segments would end on its far side}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
