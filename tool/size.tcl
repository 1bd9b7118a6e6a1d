package require swelt::size
package require swelt::predict
source [file join $tool buffers.tcl]

set usage "usage: swelt size ?-limits PATH? ?-regulator PATH? ?-out DIR? ?-tables DIR? ?-compare? ?-corners LIST? ?-tolerance T?"
set options [dict create -limits signoff/ldo.limits.toml -regulator spec/regulator.tcl \
    -out [file join $root build sizing] -tables {} -compare 0 -corners {} -tolerance 1.5]
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    if {$option eq "-compare"} {
        dict set options -compare 1
        continue
    }
    if {![dict exists $options $option] || [llength $arguments] == 0} {error $usage}
    set arguments [lassign $arguments value]
    dict set options $option $value
}
if {[dict get $options -tables] ne ""} {swelt::tables::directory [dict get $options -tables]}
set out [file normalize [dict get $options -out]]
set limits_path [dict get $options -limits]
set regulator_path [dict get $options -regulator]
set outputs {ldo_pass.tcl ldo_buffer.tcl ldo_core.tcl buffers.tcl report.txt core_compare.txt}

# nothing of an earlier sizing stays beside a failed one
foreach file $outputs {file delete [file join $out $file]}
set start [clock milliseconds]
if {[catch {swelt::size::run [file join $root $limits_path] [file join $root $regulator_path] \
        [file join $out runs]} result options_error]} {
    foreach file $outputs {file delete [file join $out $file]}
    return -options $options_error $result
}
if {[catch {
    package require swelt::coresize
    dict set result core [swelt::coresize::run [dict get $result spec] [dict get $result regulator] \
        [dict get $result buffer] [dict get $result pass] [file join $out runs]]
    dict lappend result overrides {*}[dict get $result core overrides]
} message options_error]} {
    foreach file $outputs {file delete [file join $out $file]}
    return -options $options_error $message
}
set files [swelt::size::sizing_files $result $limits_path $regulator_path]
dict set files report.txt [swelt::size::report $result $limits_path $regulator_path]
dict for {name text} $files {
    swelt::ngspice::write_text [file join $out $name] $text
}
set sizing_time [expr {([clock milliseconds] - $start) / 1000.0}]
puts -nonewline [dict get $files report.txt]
puts ""
puts [format "sizing written to %s in %.1f s" $out $sizing_time]
if {![dict get $options -compare]} return

# netlists of the sizing, and the benches at the points that set each figure
exec tclsh [file join $tool swelt] netlist -sizing $out -out [file join $out cells] 2>@1
set runs [swelt::size::compare_runs $result [dict get $options -corners]]
set jobs {}
foreach run $runs {
    dict with run {}
    lappend jobs [file join $out compare $name] $name \
        [swelt::size::bench_deck $root [file join $out cells] $bench $corner $parameters]
}
set times {}
foreach {folder name text} $jobs {
    set begin [clock milliseconds]
    dict set outputs_by_run $name [swelt::ngspice::run $folder $name $text]
    dict set times $name [expr {([clock milliseconds] - $begin) / 1000.0}]
}
set rows [swelt::size::compare_rows $result $runs $outputs_by_run]
set verdicts [swelt::predict::compare [lmap row $rows {lrange $row 0 3}] [dict get $options -tolerance]]

puts ""
puts [format "%-30s %-15s %12s %12s %6s %-5s %s" point figure predicted ngspice ratio "" "bound of ngspice's figure"]
set failed 0
set misses {}
foreach verdict $verdicts row $rows {
    lassign $verdict where figure predicted measured ratio judged
    lassign $row - - - - unit scale
    set bound [swelt::size::bound $result $figure]
    set text ""
    if {$bound ne ""} {
        lassign $bound sense value
        set met [expr {$sense eq "min" ? $measured >= $value : $measured <= $value}]
        set text "[expr {$sense eq {min} ? {at least} : {at most}}] [swelt::size::si $value $unit $scale],\
            [expr {$met ? {met} : {missed}}]"
        if {!$met} {lappend misses "$where $figure"}
    }
    puts [format "%-30s %-15s %12s %12s %6.3f %-5s %s" $where $figure [swelt::size::si $predicted $unit $scale] \
        [swelt::size::si $measured $unit $scale] $ratio $judged $text]
    if {$judged ne "pass"} {incr failed}
}
foreach run $runs {
    set name [dict get $run name]
    set extra [swelt::size::unpredicted $run [dict get $outputs_by_run $name]]
    if {$extra ne ""} {puts "$name: $extra"}
}
puts ""
dict for {name seconds} $times {
    puts [format "wall time of %-28s %6.1f s" $name $seconds]
}
puts [format "wall time of the sizing                    %6.1f s" $sizing_time]
if {[llength $misses] > 0} {puts "missed: [join $misses {; }]"}

# the core: its benches from the specification, then the loop, regulation and current
set core_failed {}
if {[dict exists $result core]} {
    package require swelt::benches
    set benches [file join $out benches]
    dict for {name text} [swelt::benches::write_all [file join $root $limits_path] [file join $root $regulator_path]] {
        swelt::ngspice::write_text [file join $benches $name.sp] $text
    }
    set core_runs [swelt::coresize::compare_runs $result $root [file join $out cells] $benches [dict get $options -corners]]
    set jobs {}
    foreach run $core_runs {
        lappend jobs [file join $out compare [dict get $run name]] [dict get $run name] [dict get $run deck]
    }
    set begin [clock milliseconds]
    set core_outputs [swelt::ngspice::batch $jobs]
    set core_time [expr {([clock milliseconds] - $begin) / 1000.0}]
    puts ""
    puts [format "%-30s %-15s %12s %12s %10s" "point of ldo_core" figure predicted ngspice "ratio/diff"]
    set table [list "# generated by tool/swelt size -compare: point, figure, predicted, ngspice, ratio or difference, verdict"]
    foreach row [swelt::coresize::compare_rows $result $core_runs $core_outputs] {
        lappend table [join [lmap field [lrange $row 0 5] {list $field}] " | "]
        lassign $row where figure predicted measured comparison verdict unit scale
        if {$measured eq "-"} {
            puts [format "%-30s %-15s %12s %12s %10s %s" $where $figure [swelt::size::si $predicted $unit $scale] - - $verdict]
            continue
        }
        set shown [expr {$figure eq "pm" ? [format %+.1f $comparison] : [format %.3f $comparison]}]
        puts [format "%-30s %-15s %12s %12s %10s %s" $where $figure [swelt::size::si $predicted $unit $scale] \
            [swelt::size::si $measured $unit $scale] $shown $verdict]
        if {$verdict ne "pass"} {lappend core_failed "$where $figure"}
    }
    puts [format "wall time of the %d runs of ldo_core's benches, %d at a time: %.1f s" [llength $core_runs] \
        [swelt::ngspice::workers] $core_time]
    swelt::ngspice::write_text [file join $out core_compare.txt] "[join $table \n]\n"
    if {[llength $core_failed] > 0} {
        puts "outside the factor of $swelt::loop::ratio or $swelt::loop::degrees degrees (listed, not failing): [join $core_failed {; }]"
    }
}

if {$failed} {
    error "$failed of [llength $verdicts] predictions lie outside a factor of [dict get $options -tolerance] of ngspice"
}
puts "size: [llength $verdicts] predictions within a factor of [dict get $options -tolerance] of ngspice"
