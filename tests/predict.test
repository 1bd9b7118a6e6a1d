#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
lappend auto_path [file join $top tool lib]
package require swelt::predict
package require swelt::equations
set scratch [file join $top build tests predict]
file mkdir $scratch

proc row {ratio} {list "tt load_ma=5" p3_hz 1e6 [expr {1e6 * $ratio}]}
proc verdict {ratio} {lindex [swelt::predict::compare [list [row $ratio]] 1.5] 0 5}

# limits of the comparison
test compare-inside-high {a ratio just under 1.5 passes} -body {verdict 1.499} -result pass
test compare-outside-high {a ratio just over 1.5 fails} -body {verdict 1.501} -result fail
test compare-inside-low {a ratio just over 1/1.5 passes} -body {verdict [expr {1 / 1.499}]} -result pass
test compare-outside-low {a ratio just under 1/1.5 fails} -body {verdict [expr {1 / 1.501}]} -result fail
test compare-factor-two {a factor of 2 either way fails} -body {
    list [verdict 2.0] [verdict 0.5]
} -result {fail fail}

test compare-each-row {one bad row among good ones is reported as bad, in either order} -body {
    set first [swelt::predict::compare [list [row 1.0] [row 1.7]] 1.5]
    set second [swelt::predict::compare [list [row 1.7] [row 1.0]] 1.5]
    list [lmap r $first {lindex $r 5}] [lmap r $second {lindex $r 5}]
} -result {{pass fail} {fail pass}}

test compare-zero {a zero prediction fails} -body {
    swelt::predict::compare [list {"tt load_ma=5" ro_buf_ohm 0 190}] 1.5
} -returnCodes error -match glob -result {*not a positive number*}

test compare-garbled {a measured value that is not a number fails} -body {
    swelt::predict::compare [list {"tt load_ma=5" ro_buf_ohm 190 nan}] 1.5
} -returnCodes error -match glob -result {*not a positive number*}

test compare-short-row {a row without its measurement fails} -body {
    swelt::predict::compare [list {"tt load_ma=5" ro_buf_ohm 190}] 1.5
} -returnCodes error -match glob -result {*needs where*}

test compare-nothing {no rows fail} -body {
    swelt::predict::compare {} 1.5
} -returnCodes error -match glob -result {no predictions*}

test compare-tolerance {a tolerance of 1 or less fails} -body {
    swelt::predict::compare [list [row 1.0]] 1.0
} -returnCodes error -match glob -result {*factor above 1*}

# reading ngspice output
test figures-read {figures are read from meas and echo lines} -body {
    swelt::predict::figures "ro_buf_ohm          =  1.942292e+02\nx = 1\np3_hz = 3.2e7\n" {ro_buf_ohm p3_hz}
} -result {ro_buf_ohm 1.942292e+02 p3_hz 3.2e7}

test figures-missing {a figure the bench did not print fails} -body {
    swelt::predict::figures "ro_buf_ohm = 194\n" {ro_buf_ohm p3_hz}
} -returnCodes error -result {no p3_hz in the ngspice output}

test figures-garbled {a figure that is not a number fails} -body {
    swelt::predict::figures "ro_buf_ohm = 1.9e+0x\np3_hz = 3e7\n" {ro_buf_ohm p3_hz}
} -returnCodes error -match glob -result {ro_buf_ohm is not a number*}

test figures-nan {a figure printed as nan fails} -body {
    swelt::predict::figures "p3_hz = nan\n" {p3_hz}
} -returnCodes error -match glob -result {p3_hz is not a number*}

test figures-twice {a figure printed twice fails} -body {
    swelt::predict::figures "p3_hz = 3e7\np3_hz = 4e7\n" {p3_hz}
} -returnCodes error -result {p3_hz is printed twice}

# the bench as the check runs it
test bench-deck {the bench gets the corner's models, temperature, supply and load} -body {
    set text [swelt::predict::bench_deck $top {process ss temp -40 vdd 1.62} 1]
    list [regexp {\.include \S+/parameters_fet_ss.spice\n.*\.include \S+/parameters_res_nom.spice\n.*\n\.temp -40\n} $text] \
        [regexp {\.param vdd=1.62 load_ma=1 } $text] \
        [regexp -line "^\\.include [file join $top cells ldo_buffer.spice]$" $text]
} -result {1 1 1}

test bench-deck-no-lib {a bench without a .lib line fails} -body {
    file mkdir [file join $scratch nolib benches]
    set channel [open [file join $scratch nolib benches buffer.sp] w]
    puts $channel "* buffer\n.param vdd=1.8 load_ma=5\n.include ../cells/ldo_buffer.spice\n.include ../cells/ldo_pass.spice\n.end"
    close $channel
    swelt::predict::bench_deck [file join $scratch nolib] {process tt temp 27 vdd 1.8} 5
} -returnCodes error -match glob -result {*exactly one .lib line}

test bench-deck-missing {a missing bench fails} -body {
    swelt::predict::bench_deck [file join $scratch nowhere] {process tt temp 27 vdd 1.8} 5
} -returnCodes error -match glob -result {no bench *}

# a hand calculation of the gate node: with no zero at Y and the loops flat, the
# node is r_o,buf in parallel with C_P, so p3 = 1 / (2 pi r C)
test p3-single-pole {p3 of a resistive buffer and C_P is 1/(2 pi r C)} -body {
    package require swelt::model
    # loop 1: 1e-5 * 1e-4 * 1e6 = 1 mS; loop 2: 1e-5 * 1e-6 * 4e-4 * 1e6 * 1e6 = 4 mS
    # r = 1 / 5 mS = 200 Ohm; C_P = 40 pF; 1 / (2 pi 200 40e-12) = 19.894 MHz
    set ss {gm1 1e-5 gm2 1e-4 ro1 1e6 gm3 1e-6 gm4 4e-4 ro2 1e6 g_out 0 g_d 1e-6 c_d 0 c_y 0 c_pass 40e-12}
    set passives {r_zero 1e15 c_zero 1e-30}
    list [format %.4g [swelt::model::robuf $ss]] [format %.4g [swelt::model::p3 $ss $passives]]
} -result {200 1.989e+07}

# the planted fault of equation (4), at the sized point of ldo_buffer
test swap-equation-4-ratio {the planted fault moves r_o,buf by more than 2x at the sized point} -body {
    source [file join $tests cases sized_point.tcl]
    set ss [dict get $points {tt load_ma=5}]
    dict with ss {}
    set clean [swelt::equations::robuf_dual $gm1 $gm2 $ro1 $gm3 $gm4 $ro2]

    set copy [file join $scratch fault]
    file delete -force $copy
    file mkdir [file join $copy tool lib]
    file copy [file join $top tool lib equations.tcl] [file join $copy tool lib]
    exec patch -d $copy -p1 -s < [file join $tests faults swap_equation_4.patch]
    set patched [interp create]
    $patched eval [list source [file join $copy tool lib equations.tcl]]
    set faulty [$patched eval [list swelt::equations::robuf_dual $gm1 $gm2 $ro1 $gm3 $gm4 $ro2]]
    interp delete $patched
    set ratio [expr {max($clean / $faulty, $faulty / $clean)}]
    expr {$ratio > 2}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
