#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
lappend auto_path [file join $top tool lib]
package require swelt::benches
set scratch [file join $top build tests benches]
file delete -force $scratch
file mkdir $scratch
set limits [file join $top signoff ldo.limits.toml]
set choices [file join $top spec regulator.tcl]

proc variant {name old new} {
    set text [swelt::ngspice::read_text $::limits]
    if {[string first $old $text] < 0} {error "'$old' is not in the limits"}
    set path [file join $::scratch $name]
    swelt::ngspice::write_text $path [string map [list $old $new] $text]
    return $path
}

test spice-prefixes {values take the prefix that keeps the mantissa from 1 to 1000} -body {
    lmap value {1e-6 1e-9 5e-3 5e-4 0.1 200e3 1} {swelt::benches::spice $value}
} -result {1u 1n 5m 500u 100m 200000 1}

test spice-garbled {a value that is not a positive number fails} -body {
    swelt::benches::spice -1
} -returnCodes error -result {'-1' is not a positive number}

test values-project {the placeholders take the specification's figures} -body {
    set values [swelt::benches::values $limits $choices]
    lmap name {VDD VIN_MIN VIN_MAX VIN_STEP FULL_MA FULL_A CODE CODE_MAX ESR_MOHM CAPACITANCE INDUCTANCE LIGHT_MA RISE_END FALL_END DROPOUT_LOW DROPOUT_HIGH} {
        dict get $values $name
    }
} -result {1.8 1.62 1.98 0.036 5 5m 20 31 1 1u 1n 0.1 6u 41u 1.36 1.67}

test values-wide {the second specification's benches run at 10 mA} -body {
    set values [swelt::benches::values [file join $tests cases sizing wide_load.limits.toml] $choices]
    list [dict get $values FULL_MA] [dict get $values FULL_A] [dict get $values FULL_NAME]
} -result {10 10m 10ma}

test step-not-full {a load step that does not end at the full load fails} -body {
    swelt::benches::values [variant step.toml {from 0.1 mA to 5 mA} {from 0.1 mA to 4 mA}] $choices
} -returnCodes error -match glob -result {the load step of row undershoot ends at 4 mA, not at the full load of 5 mA}

test step-missing {limits without the load step fail} -body {
    swelt::benches::values [variant nostep.toml {with a 1 us edge} {with a slow edge}] $choices
} -returnCodes error -match glob -result {no row gives the load step*}

test esr-missing {limits without the capacitor's ESR fail} -body {
    swelt::benches::values [variant noesr.toml {, esr_mohm = [1, 100]} {}] $choices
} -returnCodes error -match glob -result {*no row names the capacitor's ESR*}

test fill-unknown {a placeholder without a value fails} -body {
    swelt::benches::fill ".param vdd=@VDD@ x=@NOTHING@" {VDD 1.8}
} -returnCodes error -result {no value for the placeholder @NOTHING@}

test committed {the committed benches are the command's output, each naming its generator on its first line} -body {
    set written [swelt::benches::write_all $limits $choices]
    set result {}
    dict for {name text} $written {
        lappend result [expr {$text eq [swelt::ngspice::read_text [file join $top benches $name.sp]]}] \
            [string match "*written by tool/swelt benches" [lindex [split $text \n] 0]]
    }
    lsort -unique $result
} -result 1

test command-no-partial-output {a bad specification writes no bench} -body {
    set out [file join $scratch bad]
    catch {exec tclsh [file join $top tool swelt] benches -limits [variant bad.toml {with a 1 us edge} {with a slow edge}] -out $out 2>@1}
    glob -nocomplain -directory $out *.sp
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
