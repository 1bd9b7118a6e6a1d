#!/usr/bin/env tclsh
# the buffer's output is inductive, so the 3 dB corner of the gate impedance lies where
# the gate capacitance alone brings it to ro_buf / sqrt(2), which is the sqrt(2) below

package require csv

set oxide_thickness 4.23e-9
set overlap_per_m [expr {2 * 5.24893e-11}]
set where "tt load_ma=5"
set tolerance 1.5

proc fail {message} {
    puts stderr "p3_hand: $message"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} {fail "no file $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc number {text what} {
    if {![string is double -strict $text]} {fail "$what is not a number: '$text'"}
    return $text
}

if {$argc != 3} {fail "usage: p3_hand.tcl values.csv extracted_ldo_pass.spice ldo_pass.spice"}
lassign $argv values_path extracted_path schematic_path

# measured figures; a place can hold a quoted comma, as in a row over mismatch samples
set figures {}
foreach line [lrange [split [string trim [read_file $values_path]] \n] 1 end] {
    if {[catch {csv::split $line} fields]} {fail "garbled line in $values_path: '$line'"}
    if {[llength $fields] != 5} {fail "garbled line in $values_path: '$line'"}
    lassign $fields row place value
    if {$place eq $where && $row in {p3 ro_buf}} {
        dict set figures $row [number $value "$row at $where"]
    }
}
foreach row {p3 ro_buf} {
    if {![dict exists $figures $row]} {fail "no $row figure at $where in $values_path"}
}

# gate area of the pass device
set width 0.0
set lengths {}
foreach line [split [read_file $schematic_path] \n] {
    if {[regexp {^x\S+ .* w=(\S+) l=(\S+)} $line -> w l]} {
        set width [expr {$width + [number $w "width"]}]
        lappend lengths [number $l "length"]
    }
}
if {$width == 0} {fail "no devices in $schematic_path"}
if {[llength [lsort -unique $lengths]] != 1} {fail "more than one length in $schematic_path"}
set length [lindex $lengths 0]

# wiring on the gate net
set wiring 0.0
set found 0
foreach line [split [read_file $extracted_path] \n] {
    if {![string match -nocase c* $line]} continue
    if {[llength $line] != 4} {fail "garbled capacitor in $extracted_path: '$line'"}
    lassign $line name first second value
    if {"G" in [list $first $second]} {
        set wiring [expr {$wiring + [number $value "capacitor $name"]}]
        incr found
    }
}
if {!$found} {fail "no capacitance on G in $extracted_path"}

# saturated gate, overlaps and wiring
set oxide [expr {3.9 * 8.854e-12 / $oxide_thickness}]
set gate [expr {2.0 / 3 * $width * $length * 1e-12 * $oxide}]
set overlap [expr {$width * 1e-6 * $overlap_per_m}]
set total [expr {$gate + $overlap + $wiring}]
set predicted [expr {sqrt(2) / (2 * acos(-1) * [dict get $figures ro_buf] * $total)}]
set ratio [expr {[dict get $figures p3] / $predicted}]

puts [format "p3 at %s: C_P %.1f pF (gate %.1f, overlap %.1f, wiring %.1f), ro_buf %.0f ohm, predicted %.4g Hz, measured %.4g Hz, ratio %.3f" \
    $where [expr {$total * 1e12}] [expr {$gate * 1e12}] [expr {$overlap * 1e12}] \
    [expr {$wiring * 1e12}] [dict get $figures ro_buf] $predicted [dict get $figures p3] $ratio]
if {$ratio > $tolerance || $ratio < 1.0 / $tolerance} {
    fail [format "measured p3 is %.2f times the hand figure, outside a factor of %s" $ratio $tolerance]
}
