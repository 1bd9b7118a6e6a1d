#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
set scratch [file join $top build tests density]
file delete -force $scratch
file mkdir $scratch
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set lef [file join $kit sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
exec $python [file join $tests cases density_cases.py] $scratch

# the kit's 90 C figures taken to 125 C, as the check states it
set derating [expr {exp(-0.9 / (2 * 8.617e-5) * (1 / 363.15 - 1 / 398.15))}]
set met1_average [expr {2.8e-3 * $derating}]
set via_average [expr {0.29e-3 * $derating}]

proc sizing {name load wake} {
    global scratch
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel "dict set pass load $load\ndict set pass wake $wake"
    close $channel
    return $path
}

proc density {sizing gds cell args} {
    global python top lef
    set code [catch {exec $python [file join $top layout density.py] $lef $sizing $gds $cell {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} {
    global scratch
    return [file join $scratch $name.gds]
}

test strap-just-inside {a 0.2 um strap at 0.99 of the met1 limit passes} -body {
    set current [expr {0.99 * 0.2 * $met1_average}]
    lassign [density [sizing inside $current $current] [case strap] strap dev OUT] code output
    list $code [regexp {worst strap OUT dc at [0-9.]+ mA: met1 .* 0.200 um wide, .* margin 1.01} $output]
} -result {0 1}

test strap-just-over {a 0.2 um strap at 1.01 of the met1 limit fails} -body {
    set current [expr {1.01 * 0.2 * $met1_average}]
    lassign [density [sizing over $current $current] [case strap] strap dev OUT] code output
    list $code [regexp {FAIL strap OUT dc .* met1 .* margin 0.99} $output]
} -result {1 1}

test wake-against-rms {the wake condition is held to the derated rms limit} -body {
    set load [expr {0.5 * 0.2 * $met1_average}]
    set passing [expr {0.99 * 0.2 * 6.1e-3 * $derating}]
    set failing [expr {1.01 * 0.2 * 6.1e-3 * $derating}]
    lassign [density [sizing wake_in $load $passing] [case strap] strap dev OUT] one
    lassign [density [sizing wake_over $load $failing] [case strap] strap dev OUT] two output
    list $one $two [regexp {FAIL strap OUT wake .* margin 0.99} $output]
} -result {0 1 1}

test worst-both-orders {the narrow part of a strap is the worst, before or after the wide part} -body {
    set current [expr {0.5 * 0.2 * $met1_average}]
    set found {}
    foreach name {narrow_first narrow_last} {
        lassign [density [sizing half $current $current] [case $name] $name dev OUT] code output
        lappend found $code [regexp "worst $name OUT dc \[^\n\]* 0.200 um wide, \[^\n\]* margin 2\n" $output]
    }
    set found
} -result {0 1 0 1}

test via-both-sides {one via1 cut at 0.99 of its limit passes and at 1.01 fails} -body {
    set passing [expr {0.99 * $via_average}]
    set failing [expr {1.01 * $via_average}]
    lassign [density [sizing via_in $passing $passing] [case via] via dev OUT] one
    lassign [density [sizing via_over $failing $failing] [case via] via dev OUT] two output
    list $one $two [regexp {FAIL via OUT dc at [0-9.]+ mA: via at \(1.50, 19.50\)} $output]
} -result {0 1 1}

test broken-path {a device whose metal does not reach the pin fails} -body {
    lassign [density [sizing broken 1e-4 1e-4] [case broken] broken dev OUT] code output
    list $code [regexp {^FAIL .*sides on the net} $output]
} -result {1 1}

test no-label {a pin with no label fails} -body {
    lassign [density [sizing unlabelled 1e-4 1e-4] [case unlabelled] unlabelled dev OUT] code output
    list $code [regexp {^FAIL .*no label OUT} $output]
} -result {1 1}

test no-device {a device cell that is not in the GDS fails} -body {
    lassign [density [sizing nodevice 1e-4 1e-4] [case strap] strap nokit_fet OUT] code output
    list $code [regexp {^FAIL .*no device cell nokit_fet} $output]
} -result {1 1}

test missing-gds {a missing GDS fails} -body {
    lassign [density [sizing absent 1e-4 1e-4] [file join $scratch absent.gds] strap dev OUT] code output
    list $code [regexp {^FAIL .*Unable to open file} $output]
} -result {1 1}

test garbled-gds {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel [string repeat "not a stream file\n" 20]
    close $channel
    lassign [density [sizing garbled 1e-4 1e-4] $path strap dev OUT] code output
    list $code [regexp {^FAIL .*unknown format} $output]
} -result {1 1}

test truncated-gds {a GDS cut short fails} -body {
    set channel [open [case strap] rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] - 40}]]
    close $channel
    lassign [density [sizing truncated 1e-4 1e-4] $path strap dev OUT] code output
    list $code [regexp {^FAIL .*end-of-file} $output]
} -result {1 1}

test sizing-without-wake {a sizing file with no wake current fails} -body {
    set path [file join $scratch nowake.tcl]
    set channel [open $path w]
    puts $channel "dict set pass load 1e-4"
    close $channel
    lassign [density $path [case strap] strap dev OUT] code output
    list $code [regexp {^FAIL .*no number for the pass device's wake} $output]
} -result {1 1}

test sizing-garbled {a current that is no number fails} -body {
    lassign [density [sizing words five six] [case strap] strap dev OUT] code output
    list $code [regexp {^FAIL .*no number for the pass device's load} $output]
} -result {1 1}

test lef-without-limit {a technology LEF with no average limit on met3 fails} -body {
    set channel [open $lef]
    set text [read $channel]
    close $channel
    set start [string first "LAYER met3" $text]
    set cut [string first "DCCURRENTDENSITY" $text $start]
    set path [file join $scratch nolimit.tlef]
    set channel [open $path w]
    puts -nonewline $channel "[string range $text 0 [expr {$cut - 1}]]#[string range $text $cut end]"
    close $channel
    set code [catch {exec $python [file join $top layout density.py] $path [sizing lef 1e-4 1e-4] \
        [case strap] strap dev OUT 2>@1} output]
    list $code [regexp {^FAIL .*LAYER met3 has no average figure} $output]
} -result {1 1}

# hand calculation of one strap of ldo_pass: an interior drain column carries two fingers'
# current, 2 x 5 mA / 168, spread evenly over its 200 um, and below the via band of the
# first VOUT stripe (10.35 um up, stripes of 10 um pitch drawn 0.25 um in, vias 0.1 um in
# from them) all of that length flows into the band, on a strap of 0.26 um
test hand-strap {the worst met1 strap of ldo_pass agrees with the hand calculation within 20%} -body {
    set gds [file join $top build gds ldo_pass.gds]
    if {![file exists $gds]} {error "$gds is not built (make layouts)"}
    lassign [density [file join $top spec ldo_pass.tcl] $gds ldo_pass ldo_pass_pfet VOUT] code output
    if {![regexp {ldo_pass VOUT dc at 5 mA: met1 [^\n]*, 0.260 um wide, ([0-9.e-]+) mA, ([0-9.e-]+) mA/um} \
            $output -> current density]} {
        error "no met1 line for VOUT in: $output"
    }
    set hand [expr {2 * 5e-3 / 168 * 10.35 / 200}]
    set ratio [expr {$current * 1e-3 / $hand}]
    puts "hand-strap: [format %.3f [expr {$current * 1e3}]] uA in the check against [format %.3f [expr {$hand * 1e6}]] uA by hand, ratio [format %.3f $ratio]"
    list $code [expr {$ratio > 0.8 && $ratio < 1.25}]
} -result {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
