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

test tian-core-margin {loop margin of the stability bench on the same known loop} -body {
    lassign [reference_loop] ugf margin
    set figures [bench_figures stability tian_core.cir]
    list [within [dict get $figures ugf_hz] $ugf 0.02] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 1.0}] \
        [expr {abs([dict get $figures dc_gain_db] - 20 * log10(40)) < 0.1}]
} -result {1 1 1}

test buffer-figures {buffer bench figures on known sources and impedances} -body {
    set figures [bench_figures buffer buffer_figures.cir]
    set pi [expr {acos(-1)}]
    set z1meg [expr {1234 / sqrt(1 + (2 * $pi * 1e6 * 100e-12 * 1234)**2)}]
    set corner [expr {1 / (2 * $pi * 1234 * 100e-12)}]
    set lag200k [expr {atan(2 * $pi * 2e5 * 1e3 * 0.5e-9) * 180 / $pi}]
    set lag1meg [expr {atan(2 * $pi * 1e6 * 1e3 * 0.5e-9) * 180 / $pi}]
    list [within [dict get $figures ro_buf_ohm] 1234 0.01] \
        [within [dict get $figures z_1mhz_ohm] $z1meg 0.01] \
        [within [dict get $figures p3_hz] $corner 0.01] \
        [within [dict get $figures gate_lag_200k_deg] $lag200k 0.01] \
        [within [dict get $figures gate_lag_1meg_deg] $lag1meg 0.01] \
        [within [dict get $figures p3_phase_hz] [expr {1 / (2 * $pi * 1e3 * 0.5e-9)}] 0.01] \
        [within [dict get $figures pass_ma] 5 0.001] \
        [within [dict get $figures pass_off_ua] 1.5 0.001] \
        [within [dict get $figures buffer_ua] 12 0.001] \
        [dict get $figures vin_load_v] [dict get $figures vg_min_v] [dict get $figures vg_max_v]
} -result {1 1 1 1 1 1 1 1 1 0.7 0.5 1.9}

# magnitude of the notched gate impedance of tests/cases/p3_notch.cir
proc notch_impedance {frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set trap_x [expr {$w * 1e-3 - 1 / ($w * 633.3e-12)}]
    set trap_g [expr {200 / (200**2 + $trap_x**2)}]
    set trap_b [expr {-$trap_x / (200**2 + $trap_x**2)}]
    set g [expr {1 / 1234.0 + $trap_g}]
    set b [expr {$w * 100e-12 + $trap_b}]
    expr {1 / sqrt($g**2 + $b**2)}
}

test p3-first-fall {the 3 dB corner is the first fall below the low-frequency impedance, here the trap below the roll-off} -body {
    set target [expr {[notch_impedance 10] / sqrt(2)}]
    set low 1e4
    set high 2e5
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[notch_impedance $middle] > $target} {set low $middle} else {set high $middle}
    }
    set figures [bench_figures buffer p3_notch.cir]
    list [within [dict get $figures p3_hz] $middle 0.03] [expr {[dict get $figures p3_hz] < 1e6}]
} -result {1 1}

test p3-no-corner {a gate node that never falls 3 dB prints no p3 figure} -body {
    dict exists [bench_figures buffer p3_resistive.cir] p3_hz
} -result 0

foreach {order circuit settle} {first gate_dip_first.cir 1.5 last gate_dip_last.cir 3.5} {
    test gate-undershoot-$order "the deeper of two dips is reported, deeper dip $order" -body {
        set figures [bench_figures pass_transient $circuit]
        within [dict get $figures gate_undershoot_mv] 20 0.01
    } -result 1

    test gate-settle-$order "settling counts the last exit from the 10 mV band on either side, deeper dip $order" -body {
        set figures [bench_figures pass_transient $circuit]
        within [dict get $figures gate_settle_us] $settle 0.01
    } -result 1
}

test headroom-garbled {a probe deck that ngspice cannot read fails the headroom run} -body {
    exec tclsh [file join $top sweeps headroom run.tcl] [file join $tests cases garbled.sp]
} -returnCodes error -match glob -result {*printed no figures or an error*}

test headroom-missing {a missing probe deck fails the headroom run} -body {
    exec tclsh [file join $top sweeps headroom run.tcl] [file join $tests cases missing.sp]
} -returnCodes error -match glob -result {*no such file*}

# output resistance at a probe's reported knee over that at mid-range, from a second deck in tests/cases
proc knee_ratio {deck process temp knee} {
    global scratch tests
    set map [list @MODELS@ $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
        @PROCESS@ $process @TEMP@ $temp @KNEE@ $knee]
    set output [run_deck [file join $scratch $deck] $deck \
        [string map $map [read_file [file join $tests cases $deck.sp]]]]
    if {![regexp {mid_ohm = ([-+0-9.eE]+)} $output -> mid] || ![regexp {knee_ohm = ([-+0-9.eE]+)} $output -> knee_ohm]} {
        error "$deck printed no mid_ohm or knee_ohm: $output"
    }
    return [expr {$knee_ohm / $mid}]
}

# a second simulation of the ceiling probe: ac output resistance at the knee it reports
test ceiling-knee {at the reported ceiling the branch keeps about a tenth of its mid-rail output resistance} -body {
    set output [exec tclsh [file join $top sweeps headroom run.tcl] \
        [file join $top sweeps headroom amp_ceiling.sp]]
    if {![regexp {tt ceiling vin=1.98 drop_v = ([-+0-9.eE]+)} $output -> drop]} {
        error "no tt figure at 1.98 V in: $output"
    }
    set ratio [knee_ratio ceiling_check tt 27 [expr {1.98 - $drop}]]
    expr {$ratio > 0.07 && $ratio < 0.14}
} -result 1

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

# the p3 hand check on a values table written here, against 16.748 MHz by hand:
# 2/3 x 33,600 um x 0.22 um x 8.163 fF/um2 = 40.23 pF, overlap 3.53 pF, wiring 10 pF,
# and sqrt(2) / (2 pi x 250 ohm x 53.76 pF)
proc p3_hand {name p3 {extracted p3_pass_extracted.spice} {where "tt load_ma=5"}} {
    global top tests scratch
    set values [file join $scratch $name.csv]
    write_file $values "row,where,value,unit,netlist\np3,$where,$p3,Hz,extracted\nro_buf,$where,250,ohm,extracted\nro_buf,tt load_ma=1,900,ohm,extracted\n"
    exec tclsh [file join $top benches p3_hand.tcl] $values [file join $tests cases $extracted] \
        [file join $top cells ldo_pass.spice]
}

foreach {name ratio} {high 1.49 low 0.675} {
    test p3-hand-$name-inside "a measured p3 of $ratio times the hand figure passes" -body {
        p3_hand p3_$name [expr {$ratio * 16.748252e6}]
    } -match glob -result "*ratio $ratio*"
}

foreach {name ratio} {high 1.51 low 0.66} {
    test p3-hand-$name-outside "a measured p3 of $ratio times the hand figure fails" -body {
        p3_hand p3_$name [expr {$ratio * 16.748252e6}]
    } -returnCodes error -match glob -result "*outside a factor of 1.5*"
}

test p3-hand-missing-values {a missing values table fails the p3 hand check} -body {
    exec tclsh [file join $top benches p3_hand.tcl] [file join $scratch nothing.csv] \
        [file join $tests cases p3_pass_extracted.spice] [file join $top cells ldo_pass.spice]
} -returnCodes error -match glob -result {*no file*nothing.csv*}

test p3-hand-garbled-value {a p3 figure that is not a number fails the p3 hand check} -body {
    p3_hand p3_garbled 1.6e7x
} -returnCodes error -match glob -result {*not a number*}

test p3-hand-quoted-place {a row over mismatch samples, whose place holds a quoted comma, is read} -body {
    set values [file join $scratch p3_quoted.csv]
    write_file $values "row,where,value,unit,netlist\ncore_spread,\"tt code=0 load_ma=1 vdd=1.8, sigma of 20 samples\",0.16,%,schematic\np3,tt load_ma=5,1.6748252e7,Hz,extracted\nro_buf,tt load_ma=5,250,ohm,extracted\n"
    exec tclsh [file join $top benches p3_hand.tcl] $values [file join $tests cases p3_pass_extracted.spice] \
        [file join $top cells ldo_pass.spice]
} -match glob -result "*ratio 1.0*"

test p3-hand-short-line {a line with a field missing fails the p3 hand check} -body {
    set values [file join $scratch p3_short.csv]
    write_file $values "row,where,value,unit,netlist\np3,tt load_ma=5,1.6748252e7,Hz\nro_buf,tt load_ma=5,250,ohm,extracted\n"
    exec tclsh [file join $top benches p3_hand.tcl] $values [file join $tests cases p3_pass_extracted.spice] \
        [file join $top cells ldo_pass.spice]
} -returnCodes error -match glob -result {*garbled line*}

test p3-hand-missing-row {a table without the tt figures fails the p3 hand check} -body {
    p3_hand p3_elsewhere 1.6e7 p3_pass_extracted.spice "ss_cold load_ma=5"
} -returnCodes error -match glob -result {*no p3 figure at tt load_ma=5*}

test p3-hand-no-wiring {an extracted pass cell with nothing on the gate fails the p3 hand check} -body {
    p3_hand p3_no_gate 1.6e7 p3_pass_no_gate.spice
} -returnCodes error -match glob -result {*no capacitance on G*}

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

# vg_min of the extracted buffer at ss_cold, 0.488 V in the signoff run of
# the level-shifted buffer, rounded up; 23.83 mA is the wake condition of tool/swelt size
test pass-wake-at-vg-min {the cell carries the 23.83 mA wake current with its gate at the buffer's VG,min} -body {
    expr {[pass_cell pass_wake_vg_min ss -40 1.62 0.49 1.2] >= 23.83e-3}
} -result 1

test pass-leakage {the cell leaks 0.0313 nA/um times 33,600 um at ff_hot} -body {
    within [pass_cell pass_leak ff 125 1.98 1.93 0.8] [expr {0.0313266e-9 * 33600}] 0.02
} -result 1

# a second simulation of the floor probe, as for the ceiling
test floor-knee {at the reported floor the branch keeps about a tenth of its output resistance at 0.6 V} -body {
    set output [exec tclsh [file join $top sweeps headroom run.tcl] \
        [file join $top sweeps headroom amp_floor.sp]]
    if {![regexp {ss_cold floor vin=1.62 floor_v = ([-+0-9.eE]+)} $output -> floor]} {
        error "no ss_cold figure at 1.62 V in: $output"
    }
    set ratio [knee_ratio floor_check ss -40 $floor]
    expr {$ratio > 0.07 && $ratio < 0.14}
} -result 1

# make characterise against a stand-in signoff on PATH, in a folder of its own
proc characterise {name script args} {
    global top scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder bin]
    write_file [file join $folder bin signoff] "#!/bin/sh\n$script\n"
    file attributes [file join $folder bin signoff] -permissions 0755
    set here [pwd]
    cd $folder
    set failed [catch {exec env PATH=[file join $folder bin]:$::env(PATH) \
        tclsh [file join $top benches characterise.tcl] {*}$args 2>@1} output]
    cd $here
    return [list $failed $output]
}
set fake_values {mkdir -p build/signoff/characterise.sim.regulation/spec
echo row,where,value,unit,netlist > build/signoff/characterise.sim.regulation/spec/values.csv}

test characterise-kept {a row that signoff sim prints reaches the summary under its job} -body {
    lassign [characterise char_kept "$fake_values\necho 'row load_regulation, met on the schematic: 1 mV'" codes_regulation_tt] failed output
    list $failed [string trim [read_file [file join $scratch char_kept build characterise summary.txt]]]
} -result {0 {codes_regulation_tt: row load_regulation, met on the schematic: 1 mV}}

test characterise-no-job {a pattern that names no job fails} -body {
    lassign [characterise char_none "exit 0" no_such_job] failed output
    list $failed [string match "*no job matches no_such_job*" $output]
} -result {1 1}

test characterise-sim-fails {a failed signoff sim fails the run} -body {
    lassign [characterise char_fail "$fake_values\nexit 1" codes_regulation_tt] failed output
    list $failed [string match "*codes_regulation_tt failed*" $output]
} -result {1 1}

test characterise-not-measured {a row that signoff could not judge fails the run} -body {
    lassign [characterise char_unmeasured "$fake_values\necho 'row dropout, not measured: a run failed'\nexit 1" codes_regulation_tt] failed output
    list $failed [string match "*codes_regulation_tt: row dropout, not measured*" $output]
} -result {1 1}

test characterise-missed-row {a missed row is kept and the run goes on} -body {
    lassign [characterise char_missed "$fake_values\necho 'row load_regulation, missed on the schematic: 6 mV'\nexit 1" codes_regulation_tt codes_regulation_ss_cold] failed output
    list $failed [llength [split [string trim [read_file [file join $scratch char_missed build characterise summary.txt]]] \n]]
} -result {0 2}

test characterise-no-row {a signoff sim that prints no row fails the run} -body {
    lassign [characterise char_empty "$fake_values\necho nothing" codes_regulation_tt] failed output
    list $failed [string match "*printed no row*" $output]
} -result {1 1}

set total $::tcltest::numTests(Total)
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
