#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
set scratch [file join $top build tests]
file mkdir $scratch

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one ngspice run in its own folder
proc run_deck {folder name text} {
    file mkdir $folder
    write_file [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    if {$failed} {error "ngspice failed on $name: $output"}
    return $output
}

# a bench's control block run on a circuit whose figures are known
proc bench_figures {bench circuit} {
    global top tests scratch
    set deck [read_file [file join $top benches $bench.sp]]
    set start [string first .control $deck]
    set end [string first .endc $deck]
    if {$start < 0 || $end < 0} {error "$bench has no control block"}
    set name [file rootname [file tail $circuit]]
    set body [read_file [file join $tests cases $circuit]]
    set output [run_deck [file join $scratch $name] $name \
        "$body\n[string range $deck $start [expr {$end + 4}]]\n.end\n"]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> figure value]} {
            dict set result $figure $value
        }
    }
    return $result
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# hand calculation of the reference loop
proc reference_loop {} {
    set pi [expr {acos(-1)}]
    set rp [expr {200e3 * 50e3 / (200e3 + 50e3)}]
    set dc [expr {1e-3 * $rp}]
    set w1 [expr {1.0 / ($rp * 3e-12)}]
    set w2 [expr {1.0 / (1e3 * 10e-12)}]
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set w [expr {sqrt($low * $high)}]
        set gain [expr {$dc / sqrt((1 + ($w/$w1)**2) * (1 + ($w/$w2)**2))}]
        if {$gain > 1} {set low $w} else {set high $w}
    }
    set margin [expr {180 - (atan($w/$w1) + atan($w/$w2)) * 180 / $pi}]
    return [list [expr {$w / (2 * $pi)}] $margin]
}

test tian-margin {loop margin of the buffer_loop bench on a known loop} -body {
    lassign [reference_loop] ugf margin
    set figures [bench_figures buffer_loop tian_loop.cir]
    list [within [dict get $figures loop_ugf_hz] $ugf 0.02] \
        [expr {abs([dict get $figures loop_pm_deg] - $margin) < 1.0}]
} -result {1 1}

test tian-dc-gain {loop gain at 10 Hz equals g times the joined resistance} -body {
    set figures [bench_figures buffer_loop tian_loop.cir]
    expr {abs([dict get $figures loop_dc_db] - 20 * log10(40)) < 0.1}
} -result 1

test buffer-figures {buffer bench figures on known sources and impedance} -body {
    set figures [bench_figures buffer buffer_figures.cir]
    set z1meg [expr {1234 / sqrt(1 + (2 * acos(-1) * 1e6 * 100e-12 * 1234)**2)}]
    list [within [dict get $figures ro_buf_ohm] 1234 0.01] \
        [within [dict get $figures z_1mhz_ohm] $z1meg 0.01] \
        [within [dict get $figures pass_ma] 5 0.001] \
        [dict get $figures vg_min_v] [dict get $figures vg_max_v]
} -result {1 1 1 0.5 1.9}

foreach {order circuit} {first gate_dip_first.cir last gate_dip_last.cir} {
    test gate-undershoot-$order "the deeper of two dips is reported, deeper dip $order" -body {
        set figures [bench_figures pass_transient $circuit]
        within [dict get $figures gate_undershoot_mv] 20 0.01
    } -result 1
}

test headroom-garbled {a probe deck that ngspice cannot read fails the headroom run} -body {
    exec tclsh [file join $top sweeps headroom run.tcl] [file join $tests cases garbled.sp]
} -returnCodes error -match glob -result {*printed no figures or an error*}

test headroom-missing {a missing probe deck fails the headroom run} -body {
    exec tclsh [file join $top sweeps headroom run.tcl] [file join $tests cases missing.sp]
} -returnCodes error -match glob -result {*no such file*}

test pass-netlist {the pass netlist holds 168 fingers of 200 um at 0.22 um} -body {
    set width 0
    set fingers 0
    set lengths {}
    foreach line [split [read_file [file join $top cells ldo_pass.spice]] \n] {
        if {[regexp {w=(\d+) l=([0-9.]+) nf=(\d+)} $line -> w l nf]} {
            if {$w > 1000} {error "instance over the model's 1000 um"}
            incr width $w
            incr fingers $nf
            lappend lengths $l
        }
    }
    list $width $fingers [lsort -unique $lengths]
} -result {33600 168 0.22}

# run folders with deck and log stamps set by touch
proc fake_runs {name stamps} {
    global scratch
    set root [file join $scratch $name]
    file delete -force $root
    set index 0
    foreach {deck log} $stamps {
        set run [file join $root bench run$index]
        file mkdir $run
        foreach file {run.sp run.log} time [list $deck $log] {
            if {$time ne ""} {
                close [open [file join $run $file] w]
                exec touch -d @$time [file join $run $file]
            }
        }
        incr index
    }
    return $root
}

foreach {order stamps} {
    longer_first {1000 1007.5 2000 2002}
    longer_last {1000 1002 2000 2007.5}
} {
    test times-$order "the longest of two runs is reported, $order" -body {
        exec tclsh [file join $top benches times.tcl] [fake_runs $order $stamps]
    } -result {bench bench: 2 runs, 9.5 s in all, longest 7.5 s}
}

test times-missing-log {a run without its log fails} -body {
    exec tclsh [file join $top benches times.tcl] [fake_runs missing_log {1000 1002 2000 {}}]
} -returnCodes error -match glob -result {*no file*run.log*}

test times-empty {a folder without benches fails} -body {
    file mkdir [file join $scratch empty_times]
    exec tclsh [file join $top benches times.tcl] [file join $scratch empty_times]
} -returnCodes error -match glob -result {*no bench folders*}

# the pass cell against the per-um figures of doc/headroom.rst
proc pass_cell {name process temp vin vgate vdrain} {
    global top tests scratch
    set map [list @MODELS@ $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
        @PROCESS@ $process @TEMP@ $temp @CELLS@ [file join $top cells] \
        @VIN@ $vin @VGATE@ $vgate @VDRAIN@ $vdrain]
    set output [run_deck [file join $scratch $name] $name \
        [string map $map [read_file [file join $tests cases pass_cell.sp]]]]
    if {![regexp {pass_current_a = ([-+0-9.eE]+)} $output -> current]} {
        error "pass cell run $name failed: $output"
    }
    return $current
}

test pass-wake-current {the cell carries 0.732 uA/um times 33,600 um at the wake condition} -body {
    within [pass_cell pass_wake ss -40 1.62 0.55 1.2] [expr {0.732498e-6 * 33600}] 0.02
} -result 1

test pass-leakage {the cell leaks 0.0313 nA/um times 33,600 um at ff_hot} -body {
    within [pass_cell pass_leak ff 125 1.98 1.93 0.8] [expr {0.0313266e-9 * 33600}] 0.02
} -result 1

set total $::tcltest::numTests(Total)
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
