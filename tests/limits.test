#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
lappend auto_path [file join $top tool lib]
package require swelt::limits
set cases [file join $tests cases limits]

proc read_case {name} {
    global cases
    swelt::limits::read [file join $cases $name.toml]
}

set limits [swelt::limits::read [file join $top signoff ldo.limits.toml]]

# the signoff limits
test real-kit {the signoff file is an analog block on sky130} -body {
    list [dict get $limits kind] [dict get $limits kit]
} -result {analog sky130}

test real-corners {the five corners and their supplies} -body {
    dict map {name corner} [dict get $limits corners] {dict get $corner vdd}
} -result {tt 1.8 ss_cold 1.62 ss_hot 1.62 ff_hot 1.98 ff_cold 1.98}

test real-corner-keys {a corner keeps its process, temperature and parasitics} -body {
    dict get $limits corners ss_cold
} -result {name ss_cold process ss vdd 1.62 temp -40 res high cap high}

test real-phase-margin {the phase margin row is swept over load, supply, code and ESR} -body {
    set row [swelt::limits::row $limits phase_margin]
    list [dict get $row min] [dict get $row at]
} -result {45 {load_ma {0 5} vdd {1.62 1.98} code {0 31} esr_mohm {1 100}}}

test real-dropout {the dropout row has a 200 mV ceiling at the top code} -body {
    set row [swelt::limits::row $limits dropout]
    list [dict get $row max] [dict get $row at]
} -result {200 {code 31}}

test real-stretch {a stretch row is marked 1 and a binding row has no mark} -body {
    list [dict get [swelt::limits::row $limits psrr] stretch] \
        [dict exists [swelt::limits::row $limits dropout] stretch]
} -result {1 0}

test real-order {rows are kept in file order} -body {
    set names [lmap row [dict get $limits rows] {dict get $row name}]
    list [lindex $names 0] [lindex $names end]
} -result {phase_margin area}

test real-rows-of {both wake rows share one figure} -body {
    lmap row [swelt::limits::rows_of $limits wake.settle_us] {dict get $row name}
} -result {wake_loaded wake_unloaded}

test real-rows-of-none {a figure of no row gives no rows} -body {
    swelt::limits::rows_of $limits wake.overshoot_mv
} -result {}

test real-row-missing {a row that is not in the file fails} -body {
    swelt::limits::row $limits line_transient
} -returnCodes error -result {no row line_transient in the limits}

test real-loads {the loads over every row} -body {
    swelt::limits::at_values $limits load_ma
} -result {0 5}

test real-codes {the codes over every row include both ends and the wake code} -body {
    set codes [swelt::limits::at_values $limits code]
    lmap code {0 20 31} {expr {$code in $codes}}
} -result {1 1 1}

test real-no-values {a key in no row gives no values} -body {
    swelt::limits::at_values $limits esr_ohm
} -result {}

# strings and comments
test comments-hash-in-string {a '#' inside a string is kept, with commas, brackets and braces} -body {
    dict get [swelt::limits::row [read_case comments] tagged] about
} -result {channel #2, [a] {b = 1} (c)}

test comments-hash-in-table {a '#' inside a string of an inline table is kept} -body {
    lindex [dict get [swelt::limits::row [read_case comments] tagged] at note] 0
} -result {x # y}

test comments-trailing {trailing comments are dropped} -body {
    set case [read_case comments]
    list [dict get $case kind] [dict get $case corners tt vdd] \
        [dict get [swelt::limits::row $case tagged] max]
} -result {analog 1.8 1e6}

# files that must be refused
foreach {name line message about} {
    unparsed_line 11 {cannot read 'name "dropout"'} {a key without '=' fails}
    unclosed_header 10 {cannot read '??spec?'} {a header without its last bracket fails}
    unterminated_string 13 {unterminated string} {a string without its closing quote fails}
    unterminated_array 13 {unterminated array} {an array without its closing bracket fails}
    unterminated_table 13 {unterminated inline table} {an inline table without its closing brace fails}
    key_only 12 {cannot read 'figure'} {a line with only a key fails}
    unknown_section 10 {section ??limit?? is neither *} {a section other than corner and spec fails}
    repeated_key 14 {max is given twice in one table (first on line 13)} {a key given twice in one row fails}
    bad_value 6 {'tt' is not a number, string, boolean, array or inline table} {a bare word as a value fails}
    corner_no_name 4 {corner has no name} {a corner without a name fails}
    corner_no_process 4 {corner has no process} {a corner without a process fails}
    corner_no_vdd 4 {corner has no vdd} {a corner without a supply fails}
    corner_no_temp 4 {corner has no temp} {a corner without a temperature fails}
    corner_vdd_not_number 7 {corner tt has a vdd that is not a number} {a quoted supply fails}
    corner_temp_not_number 8 {corner tt has a temp that is not a number} {a temperature that is not a number fails}
    corner_twice 10 {corner tt is given twice (first on line 4)} {two corners of one name fail}
    row_no_name 10 {row has no name} {a row without a name fails}
    row_no_figure 10 {row dropout has no figure} {a row without a figure fails}
    row_min_not_number 13 {row phase_margin has a min that is not a number} {a quoted minimum fails}
    row_max_not_number 13 {row dropout has a max that is not a number} {an array as a maximum fails}
    row_twice 15 {row dropout is given twice (first on line 10)} {two rows of one name fail}
    kit_nokit 2 {kit 'nokit' is not one the tool knows (sky130)} {a kit other than sky130 fails}
} {
    test fail-$name $about -body {
        read_case $name
    } -returnCodes error -match glob -result "*[file join limits $name.toml]:$line: $message"
}

test fail-kit-missing {a file without a kit fails} -body {
    read_case kit_missing
} -returnCodes error -match glob -result {*kit_missing.toml: no kit}

test fail-no-corners {a file without corners fails} -body {
    read_case no_corners
} -returnCodes error -match glob -result {*no_corners.toml: no corners}

test fail-missing-file {a missing file fails} -body {
    read_case nothing
} -returnCodes error -match glob -result {no limits file *nothing.toml}

# two rows, read in both orders
proc bounds {case} {
    set result {}
    foreach name {low high} {
        set row [swelt::limits::row $case $name]
        lappend result $name [dict get $row min] [dict get $row max] [dict get $row at]
    }
    list $result [swelt::limits::at_values $case vdd] [swelt::limits::at_values $case code]
}

test order-bounds {each row keeps its own limits and points in either order} -body {
    list [bounds [read_case two_rows]] [bounds [read_case two_rows_swapped]]
} -result [lrepeat 2 {{low 10 30 {vdd {1.98 1.62} code 0} high 15 25 {vdd 1.8 code {31 20}}} {1.62 1.8 1.98} {0 20 31}}]

test order-rows {the row list follows the file} -body {
    lmap case {two_rows two_rows_swapped} {
        lmap row [dict get [read_case $case] rows] {dict get $row name}
    }
} -result {{low high} {high low}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
