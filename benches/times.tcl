#!/usr/bin/env tclsh

proc stamp {path} {
    if {![file exists $path]} {error "no file $path"}
    exec stat -c %.3Y $path
}

set root [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/ldo/spec"}]
set benches [lsort [glob -nocomplain -type d -directory $root *]]
if {[llength $benches] == 0} {
    puts stderr "times: no bench folders under $root"
    exit 1
}
foreach bench $benches {
    set total 0.0
    set longest 0.0
    set runs [glob -nocomplain -type d -directory $bench *]
    if {[llength $runs] == 0} {
        puts stderr "times: no runs under $bench"
        exit 1
    }
    # a run lasts from the write of its deck to the last write of its log
    foreach run $runs {
        set seconds [expr {[stamp $run/run.log] - [stamp $run/run.sp]}]
        set total [expr {$total + $seconds}]
        set longest [expr {max($longest, $seconds)}]
    }
    puts [format "bench %s: %d runs, %.1f s in all, longest %.1f s" \
        [file tail $bench] [llength $runs] $total $longest]
}
