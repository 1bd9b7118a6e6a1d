package provide swelt::ngspice 1.0

namespace eval swelt::ngspice {
    variable pending {}
    variable running 0
    variable results {}
    variable failures {}
}

proc swelt::ngspice::workers {} {
    if {[info exists ::env(SWELT_JOBS)]} {
        set count $::env(SWELT_JOBS)
    } elseif {[catch {exec nproc} count]} {
        set count 1
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "SWELT_JOBS must be a positive count, not '$count'"
    }
    return $count
}

# the kits' folder, /opt/pdk where PDK_ROOT is not set
proc swelt::ngspice::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {return $::env(PDK_ROOT)}
    return /opt/pdk
}

proc swelt::ngspice::lib {process} {
    set path [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $path]} {error "no sky130A models under PDK_ROOT ($path)"}
    return ".lib $path $process"
}

# the kit's model files of one corner of the specification, with its resistor and capacitor corner
proc swelt::ngspice::corner_models {corner} {
    set combined [file join [pdk_root] sky130A libs.tech combined]
    if {![file isdirectory $combined]} {error "no sky130A models under PDK_ROOT ($combined)"}
    set process [dict get $corner process]
    set res typical
    set cap typical
    if {[dict exists $corner res]} {set res [dict get $corner res]}
    if {[dict exists $corner cap]} {set cap [dict get $corner cap]}
    foreach {name value} [list res $res cap $cap] {
        if {$value ni {typical high low}} {error "corner [dict get $corner name]: $name '$value' is not typical, high or low"}
    }
    set nominal [dict create typical nom high high low low]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {lappend lines ".param $name=0"}
    foreach name {corner_factor process_mc_factor mismatch_factor} {lappend lines ".param $name=1"}
    set files [list continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[dict get $nominal $res].spice \
        continuous/parameters_cap_[dict get $nominal $cap].spice]
    foreach kind {global fet bjt diodes resistors capacitors} {lappend files continuous/models_$kind.spice}
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice
    foreach file $files {
        set path [file join $combined $file]
        if {![file exists $path]} {error "no model file $path for corner [dict get $corner name]"}
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines \n]
}

# a whole text file, or an error that names what was looked for
proc swelt::ngspice::read_text {path {what file}} {
    if {![file isfile $path]} {error "no $what $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc swelt::ngspice::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# write a deck into its own folder; a deck that lets ngspice pick its own thread count is refused
proc swelt::ngspice::prepare {folder name text} {
    if {![regexp {set num_threads=1} $text]} {
        error "deck $name does not set num_threads=1"
    }
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
}

proc swelt::ngspice::check {name output failed} {
    if {$failed} {return "ngspice failed on $name"}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {return "$name: $line"}
    }
    return ""
}

# one run, in the caller's process
proc swelt::ngspice::run {folder name text} {
    prepare $folder $name $text
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set problem [check $name $output $failed]
    if {$problem ne ""} {error "$problem (see $folder)"}
    return $output
}

# many runs, each in its own folder, at most one per worker at a time
proc swelt::ngspice::batch {jobs {progress {}}} {
    variable pending
    variable running
    variable results
    variable failures
    set pending {}
    set running 0
    set results {}
    set failures {}
    foreach {folder name text} $jobs {
        prepare $folder $name $text
        lappend pending [list $folder $name $progress]
    }
    set limit [workers]
    set total [llength $pending]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $limit && [llength $pending] > 0} {
            start {*}[lindex $pending 0]
            set pending [lrange $pending 1 end]
        }
        vwait ::swelt::ngspice::running
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of $total runs failed: [join $failures {; }]"
    }
    return $results
}

proc swelt::ngspice::start {folder name progress} {
    variable running
    # the run inherits the working folder, so no shell has to quote the path
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b $name.sp 2>@1] r} channel]
    cd $here
    if {$failed} {error "ngspice did not start in $folder: $channel"}
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list swelt::ngspice::collect $channel $folder $name $progress {}]
}

proc swelt::ngspice::collect {channel folder name progress text} {
    variable running
    variable results
    variable failures
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list swelt::ngspice::collect $channel $folder $name $progress $text]
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set problem [check $name $text $failed]
    if {$problem ne ""} {
        lappend failures "$problem (see $folder)"
    } else {
        dict set results $name $text
    }
    if {$progress ne ""} {{*}$progress $name [expr {$problem eq ""}]}
    incr running -1
}
