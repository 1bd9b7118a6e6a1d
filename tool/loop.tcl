package require swelt::corners
package require swelt::ngspice
package require swelt::tables
package require swelt::model
package require swelt::predict
package require swelt::loop

set usage "usage: swelt loop ?-corners LIST? ?-loads LIST? ?-codes LIST? ?-esr LIST? ?-compare? ?-bode DIR? ?-tables DIR? ?-out DIR?"
set options [dict create -corners {} -loads {} -codes 20 -esr 1 -bode {} -tables {} -out [file join $root build loop]]
set compare 0
set rest $argv
while {[llength $rest] > 0} {
    set rest [lassign $rest key]
    if {$key eq "-compare"} {
        set compare 1
        continue
    }
    if {![dict exists $options $key] || [llength $rest] == 0} {error $usage}
    set rest [lassign $rest value]
    dict set options $key $value
}
if {[dict get $options -tables] ne ""} {swelt::tables::directory [dict get $options -tables]}
set out [dict get $options -out]
set bode [dict get $options -bode]
set simulated [expr {$compare || $bode ne ""}]

# points
set corners [swelt::corners::read [file join $root signoff ldo.limits.toml]]
set names [dict get $options -corners]
if {$names eq ""} {set names [expr {$simulated ? "tt" : [dict keys $corners]}]}
set loads [dict get $options -loads]
if {$loads eq ""} {set loads [expr {$compare ? 5 : {0 0.01 0.03 0.1 0.3 1 2 5}}]}
foreach name $names {
    if {![dict exists $corners $name]} {error "no corner $name in the specification"}
}
foreach load $loads {
    if {![string is double -strict $load] || $load < 0} {error "load '$load' is not a current in mA"}
}
foreach code [dict get $options -codes] {swelt::loop::vout $code}
if {$bode ne "" && ([llength $names] > 1 || [llength [dict get $options -codes]] > 1 || [llength [dict get $options -esr]] > 1)} {
    error "-bode plots one corner, code and ESR at a time, one image for each load"
}
foreach esr [dict get $options -esr] {
    if {![string is double -strict $esr] || $esr <= 0} {error "ESR '$esr' is not a resistance in mOhm"}
}
set points {}
# the comparison's own points: full load at tt, and the light load at ss_hot
# where the old amplifier's doublet cost most
if {$compare && [dict get $options -corners] eq "" && [dict get $options -loads] eq ""} {
    set names {tt ss_hot}
    foreach code [dict get $options -codes] {
        foreach esr [dict get $options -esr] {
            lappend points [list tt 5 $code $esr] [list ss_hot 0.1 $code $esr]
        }
    }
    set loads {}
}
foreach name $names {
    foreach load $loads {
        foreach code [dict get $options -codes] {
            foreach esr [dict get $options -esr] {
                set point [list $name $load $code $esr]
                if {$point in $points} {error "the point [join $point { }] is asked for twice"}
                lappend points $point
            }
        }
    }
}
proc label {point} {
    lassign $point name load code esr
    return "$name load_ma=$load code=$code esr_mohm=$esr"
}
proc folder {out point} {
    lassign $point name load code esr
    return [file join $out ${name}_${load}ma_code${code}_esr$esr]
}

set buffer [swelt::model::sizes $root ldo_buffer buffer]
set pass [swelt::model::sizes $root ldo_pass pass]
set core [swelt::model::sizes $root ldo_core core]

# ngspice runs: the passives of each corner, and the benches of each point
set jobs {}
foreach name $names {
    lappend jobs [file join $out $name passives] passives_$name \
        [swelt::loop::passives_deck [dict get $corners $name] $buffer $core]
}
if {$simulated} {
    foreach point $points {
        lassign $point name load code esr
        set corner [dict get $corners $name]
        set index [lsearch -exact $points $point]
        lappend jobs [file join [folder $out $point] stability] stability_$index \
            [swelt::loop::stability_deck $root $corner $load $code $esr]
        if {$compare} {
            lappend jobs [file join [folder $out $point] poles] poles_$index \
                [swelt::loop::poles_deck $root $corner $load $code $esr]
        }
    }
}
set results [swelt::ngspice::batch $jobs]

set passives {}
foreach name $names {
    set measured [swelt::predict::figures [dict get $results passives_$name] [swelt::loop::passive_names]]
    dict set passives $name [swelt::loop::passives $measured $buffer $core]
}

# model
set predicted {}
set sweeps {}
foreach point $points {
    lassign $point name load code esr
    set values [dict get $passives $name]
    set vin [dict get $corners $name vdd]
    set op [swelt::loop::operating_point $name $vin [expr {$load * 1e-3}] $code $buffer $pass $core $values]
    set ss [swelt::loop::small_signal $name $op $buffer $pass $core $values]
    dict set predicted $point [swelt::loop::figures $ss [expr {$esr * 1e-3}]]
    if {$bode ne ""} {dict set sweeps $point [swelt::loop::bode [swelt::loop::sweep $ss [expr {$esr * 1e-3}]]]}
}

if {!$simulated} {
    puts [format "%-36s %9s %9s %9s %9s %9s %9s %7s" point p1_hz p2_hz p3_hz zero_hz fold_hz f_u_hz pm_deg]
    set margins {}
    foreach point $points {
        set f [dict get $predicted $point]
        dict with f {}
        set mark [expr {$pm < $swelt::loop::budget ? "  under $swelt::loop::budget" : ""}]
        puts [format "%-36s %9.3g %9.3g %9.3g %9.3g %9.3g %9.3g %7.1f%s" [label $point] $p1 $p2 $p3 $zero $fold $f_u $pm $mark]
        dict set margins [label $point] $pm
    }
    lassign [swelt::loop::worst $margins] where least
    puts "loop: least margin [format %.1f $least] degrees at $where"
    return
}

# simulated side
set rows {}
foreach point $points {
    set index [lsearch -exact $points $point]
    set f [dict get $predicted $point]
    set bench [swelt::loop::bench_figures [dict get $results stability_$index]]
    set curve [file join [folder $out $point] stability loop.txt]
    swelt::loop::read_curve $curve
    if {$compare} {
        set poles [swelt::loop::pole_figures [dict get $results poles_$index]]
        lappend rows {*}[swelt::loop::check [label $point] $f $bench $poles]
    } else {
        lassign [swelt::loop::compare_margin [dict get $f pm] [dict get $bench pm_deg] $swelt::loop::degrees] difference
        lappend rows [list [label $point] pm_deg [dict get $f pm] [dict get $bench pm_deg] $difference {}]
    }
    lappend rows [list [label $point] f_u_hz [dict get $f f_u] [dict get $bench ugf_hz] \
        [expr {[dict get $bench ugf_hz] / [dict get $f f_u]}] {}]

    if {$bode ne ""} {
        if {[auto_execok gnuplot] eq ""} {error "gnuplot is not installed (Debian package gnuplot-nox)"}
        set data [file join [folder $out $point] predicted.dat]
        set channel [open $data w]
        puts $channel "# generated by tool/swelt loop: predicted loop gain at [label $point], frequency, dB, degrees"
        foreach row [dict get $sweeps $point] {puts $channel [join $row " "]}
        close $channel
        lassign $point name load code esr
        file mkdir $bode
        set image [file join $bode bode_[string map {. p} $load]ma.png]
        file delete $image
        set heading [format "%s, %s mA, code %s, ESR %s mOhm: margin %.1f deg predicted, %.1f deg simulated" \
            $name $load $code $esr [dict get $f pm] [dict get $bench pm_deg]]
        exec gnuplot -e "predicted='$data'; simulated='$curve'; output='$image'; heading='$heading'" \
            [file join $tool plot_loop.gp] 2>@1
        if {![file exists $image] || [file size $image] == 0} {error "gnuplot wrote no $image"}
        puts "loop: wrote $image"
    }
}

puts [format "%-36s %-7s %11s %11s %9s" point figure predicted simulated "ratio/diff"]
set failed 0
set checked 0
foreach row $rows {
    lassign $row where figure value measured comparison verdict
    set shown [expr {$figure eq "pm_deg" ? [format "%11.1f %11.1f %+9.1f" $value $measured $comparison] \
        : [format "%11.4g %11.4g %9.3f" $value $measured $comparison]}]
    puts [string trimright [format "%-36s %-7s %s %s" $where $figure $shown $verdict]]
    if {$verdict ne ""} {incr checked}
    if {$verdict eq "fail"} {incr failed}
}
if {$failed} {error "$failed of $checked comparisons lie outside a factor of $swelt::loop::ratio or $swelt::loop::degrees degrees"}
if {$compare} {puts "loop: $checked comparisons within a factor of $swelt::loop::ratio and $swelt::loop::degrees degrees of ngspice"}
