#!/usr/bin/env tclsh
# the long forms outside CI, as signoff sim runs on the schematic of ldo_core

set config signoff/characterise.toml
set out build/characterise
set spec [list tt ss_cold ss_hot ff_hot ff_cold]
set crossings {ss_lowpass_cold ss_lowpass_hot ff_highpass_cold ff_highpass_hot ff_hot_low_supply}
set codes {}
for {set code 0} {$code < 32} {incr code} {lappend codes $code}
set codes [join $codes ,]
set loads 0,0.01,0.03,0.1,0.3,0.5,1,2,3,4,5
set temps -40,-20,0,27,50,85,105,125

# job name, bench, corners, --at options
set jobs {}
foreach corner $spec {
    lappend jobs codes_regulation_$corner regulation $corner [list code=$codes vdd=1.62,1.98 load_ma=0,5]
    lappend jobs codes_stability_$corner stability $corner [list code=$codes vdd=1.62,1.98 load_ma=0,5 esr_mohm=1]
    lappend jobs loads_stability_$corner stability $corner [list load_ma=$loads code=0,20,31 vdd=1.62,1.98 esr_mohm=1]
    lappend jobs loads_psrr_$corner psrr $corner [list load_ma=$loads code=20 vdd=1.62,1.98]
}
foreach corner {tt ss_cold ff_hot} {
    lappend jobs temps_stability_$corner stability $corner [list temp=$temps load_ma=0,5 code=0,31 vdd=1.62,1.98 esr_mohm=1]
    lappend jobs temps_regulation_$corner regulation $corner [list temp=$temps code=0,31 vdd=1.62,1.98 load_ma=0,5]
    lappend jobs temps_dropout_$corner dropout $corner [list temp=$temps]
    lappend jobs temps_psrr_$corner psrr $corner [list temp=$temps load_ma=0,5 code=20 vdd=1.62,1.98]
    lappend jobs temps_transient_$corner transient $corner [list temp=$temps code=20 vdd=1.62,1.98]
    lappend jobs temps_quiescent_$corner core_quiescent $corner [list temp=$temps code=0,31 vdd=1.62,1.98]
}
foreach corner $crossings {
    foreach bench {stability regulation dropout psrr transient core_quiescent headroom} {
        lappend jobs crossing_${bench}_$corner $bench $corner {}
    }
}
# jobs named by glob patterns on the command line, or every job
if {$argc > 0} {
    set chosen {}
    foreach {name bench corner at} $jobs {
        foreach pattern $argv {
            if {[string match $pattern $name]} {
                lappend chosen $name $bench $corner $at
                break
            }
        }
    }
    if {[llength $chosen] == 0} {error "no job matches $argv"}
    set jobs $chosen
}

file mkdir $out
set summary [open $out/summary.txt w]
foreach {name bench corner at} $jobs {
    set command [list signoff sim $config $bench --schematic --corner $corner]
    foreach option $at {lappend command --at $option}
    set started [clock milliseconds]

    # signoff sim exits 1 for a missed row too, so a run counts as failed only without rows
    set status [catch {exec {*}$command 2>@1} output]
    set log [open $out/$name.log w]
    puts $log $output
    close $log
    set rows [lsearch -all -inline -regexp [split $output \n] {^row }]
    if {[llength $rows] == 0} {
        puts stderr "characterise: $name [expr {$status ? "failed" : "printed no row"}], see $out/$name.log"
        exit 1
    }
    set unmeasured [lsearch -inline -regexp $rows {not measured}]
    if {$unmeasured ne ""} {
        puts stderr "characterise: $name: $unmeasured"
        exit 1
    }
    file copy -force build/signoff/characterise.sim.$bench/spec/values.csv $out/$name.csv
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach row $rows {
        puts $summary "$name: $row"
        puts "$name: $row"
    }
    puts [format "%s: %.0f s" $name $seconds]
}
close $summary
