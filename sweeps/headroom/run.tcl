#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set models $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set corners {ss_cold ss -40 ss_hot ss 125 ff_hot ff 125 tt tt 27}
set decks [lmap name {m1_vsg pass_drive pass_leak amp_ceiling amp_floor} {file join $here $name.sp}]
if {$argc > 0} {set decks [lmap path $argv {file normalize $path}]}

foreach path $decks {
    set deck [file rootname [file tail $path]]
    set source [open $path]
    set text [read $source]
    close $source
    foreach {corner process temp} $corners {
        set folder [file join $top build headroom ${deck}_$corner]
        file mkdir $folder
        set run [open [file join $folder $deck.sp] w]
        puts -nonewline $run [string map [list @MODELS@ $models @PROCESS@ $process @TEMP@ $temp] $text]
        close $run
        cd $folder
        set failed [catch {exec ngspice -b $deck.sp > run.out 2> run.err}]
        cd $top
        set log [open [file join $folder run.out]]
        set lines [split [read $log] \n]
        close $log
        set figures [lsearch -all -inline -regexp $lines {^(m1|pass|leak|ceiling|floor) .* = }]
        if {$failed || [llength $figures] == 0 || [lsearch -regexp $lines {(?i)error}] >= 0} {
            puts stderr "headroom: $deck at $corner printed no figures or an error, see $folder"
            exit 1
        }
        foreach line $figures {
            puts "$corner $line"
        }
    }
}
