package require swelt::ngspice
package require swelt::mismatch

set usage "usage: swelt mismatch ?-samples N? ?-codes LIST? ?-budget PCT? ?-groups LIST? ?-seed N? ?-cells DIR? ?-bench PATH? ?-out DIR?"
set options [dict create -samples 40 -codes {0 31} -budget {} -groups {} -seed 1 \
    -cells [file join $root cells] -bench [file join $root benches accuracy.sp] -out [file join $root build mismatch]]
if {[llength $argv] % 2} {error $usage}
foreach {key value} $argv {
    if {![dict exists $options $key]} {error $usage}
    dict set options $key $value
}
set samples [dict get $options -samples]
set codes [dict get $options -codes]
set budget [dict get $options -budget]
set seed [dict get $options -seed]
set out [dict get $options -out]
set report [file join $out report.txt]
file delete $report
if {![string is integer -strict $samples] || $samples < 2} {error "-samples must be a count of 2 or more, not '$samples'"}
if {![string is integer -strict $seed] || $seed < 1} {error "-seed must be a positive integer, not '$seed'"}
if {[llength $codes] == 0} {error "-codes names no code"}
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {error "code '$code' is not 0 to 31"}
}
if {[llength [lsort -unique $codes]] != [llength $codes]} {error "a code is asked for twice in '$codes'"}
if {$budget ne ""} {swelt::mismatch::over_budget {} $budget}
set table $swelt::mismatch::groups
set names [lmap {group cell hand patterns} $table {set group}]
set chosen [dict get $options -groups]
if {$chosen eq ""} {set chosen $names}
foreach group $chosen {
    if {$group ni $names} {error "no group $group among [join $names {, }]"}
}
if {[llength [lsort -unique $chosen]] != [llength $chosen]} {error "a group is asked for twice in '$chosen'"}

# cells and groups
set texts {}
set inventory {}
foreach cell $swelt::mismatch::cells {
    set path [file join [dict get $options -cells] $cell.spice]
    dict set texts $cell [swelt::mismatch::read_file $path cell]
    dict set inventory $cell [swelt::mismatch::devices [dict get $texts $cell] $cell]
}
set members [swelt::mismatch::assign $table $inventory]
set sizes {}
set capacitors 0
set fets {}
dict for {cell devices} $inventory {
    dict for {instance record} $devices {
        switch [dict get $record kind] {
            capacitor {incr capacitors}
            fet {lappend fets [dict get $record device]}
        }
    }
}
dict for {group member} $members {dict set sizes $group [llength [lindex $member 1]]}
dict set sizes all [tcl::mathop::+ {*}[dict values $sizes]]

# bench, kit and matching constants
set bench_path [dict get $options -bench]
set bench [swelt::mismatch::read_file $bench_path bench]
set core [swelt::mismatch::core_instance $bench $bench_path]
set body [swelt::mismatch::control $bench $bench_path]
set kit [swelt::mismatch::kit]
set library [file join $kit sky130.lib.spice]
if {![file isfile $library]} {error "no sky130A models at $library"}
set constants [swelt::mismatch::constants [file join $kit continuous models_global.spice] [lsort -unique $fets]]

# instances whose gm the hand calculation needs
set core_devices [dict get $inventory ldo_core]
set side [dict keys $core_devices $swelt::mismatch::side]
if {$side eq ""} {error "no instance $swelt::mismatch::side of the input pair in ldo_core"}
set probed $side
set hand_groups {}
foreach {group cell hand patterns} $table {
    if {$hand ne "yes" || $group ni $chosen} continue
    if {$cell ne "ldo_core"} {error "the hand calculation of $group needs a group of ldo_core"}
    lappend hand_groups $group
    foreach instance [lindex [dict get $members $group] 1] {
        if {[dict get $core_devices $instance kind] ne "fet"} {error "$instance of $group is no FET"}
        if {$instance ni $probed} {lappend probed $instance}
    }
}

# copies of the cells for each configuration
set originals {}
foreach cell $swelt::mismatch::cells {
    dict set originals $cell [file normalize [file join [dict get $options -cells] $cell.spice]]
}
set configurations [concat $chosen all]
set includes {}
foreach configuration $configurations {
    foreach cell $swelt::mismatch::cells {
        set devices [dict get $inventory $cell]
        if {$configuration eq "all"} {
            set keep [dict keys $devices]
        } else {
            lassign [dict get $members $configuration] owner instances
            set keep [expr {$owner eq $cell ? $instances : {}}]
        }
        set copy [file normalize [file join $out $configuration $cell.spice]]
        swelt::mismatch::write_file $copy [swelt::mismatch::quieten [dict get $texts $cell] $devices $keep]
        dict set includes $configuration $cell $copy
    }
}

# ngspice runs: the operating point at tt, and the samples of each configuration
set jobs {}
set chunks [swelt::mismatch::chunks $seed $samples]
foreach code $codes {
    set parameters [dict create vdd 1.8 load_ma 1 code $code]
    lappend jobs [file join $out operating_point code$code] op_code$code \
        [swelt::mismatch::deck $bench $bench_path ".lib $library tt" $originals $parameters \
            [swelt::mismatch::gm_control $core $core_devices $probed]]
    foreach configuration $configurations {
        foreach seeds $chunks {
            set name ${configuration}_code${code}_seed[lindex $seeds 0]
            lappend jobs [file join $out $configuration code${code}_seed[lindex $seeds 0]] $name \
                [swelt::mismatch::deck $bench $bench_path ".lib $library tt_mm" \
                    [dict get $includes $configuration] $parameters [swelt::mismatch::sample_control $body $seeds]]
        }
    }
}
puts "mismatch: [expr {[llength $jobs] / 3}] ngspice runs on [swelt::ngspice::workers] workers"
set started [clock milliseconds]
set results [swelt::ngspice::batch $jobs]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# budget of each code
set sections {}
set all_sigmas {}
foreach code $codes {
    set output [dict get $results op_code$code]
    if {[catch {swelt::mismatch::gm_values $output $core $probed} gm]} {
        error "op_code$code: $gm (see [file join $out operating_point code$code])"
    }
    set gm_ea [tcl::mathop::+ {*}[lmap instance $side {dict get $gm $instance}]]
    set sigmas {}
    set hands {}
    foreach configuration $configurations {
        set values {}
        foreach seeds $chunks {
            set name ${configuration}_code${code}_seed[lindex $seeds 0]
            if {[catch {swelt::mismatch::samples [dict get $results $name] [llength $seeds]} found]} {
                error "$name: $found (see [file join $out $configuration code${code}_seed[lindex $seeds 0]])"
            }
            lappend values {*}$found
        }
        dict set sigmas $configuration [swelt::mismatch::sigma $values]
        if {$configuration in $hand_groups} {
            dict set hands $configuration [swelt::mismatch::hand [lindex [dict get $members $configuration] 1] \
                $core_devices $gm $constants $gm_ea $swelt::mismatch::beta]
        } elseif {$configuration ne "all"} {
            dict set hands $configuration {}
        }
    }
    set all [dict get $sigmas all]
    dict set all_sigmas $code $all
    lappend sections [swelt::mismatch::table $code $samples [dict remove $sigmas all] $all $hands $sizes]
}

set heading [list "ldo_core mismatch at tt_mm, VIN 1.8 V, 1 mA, seeds $seed to [expr {$seed + $samples - 1}] in every configuration"]
lappend heading "each group keeps the mismatch of its own devices, and every other kit device gets mult=$swelt::mismatch::quiet"
lappend heading "the $capacitors capacitors (cap_mim) have no DC effect and are left out"
lappend heading "hand_mv is (1/beta) sqrt(sum (gm_i/gm_ea)^2 sigma_VT,i^2) with beta = $swelt::mismatch::beta and gm at tt"
dict for {device value} $constants {lappend heading "avt_$device = $value"}
set text "[join $heading \n]\n\n[join $sections \n\n]\n"
puts -nonewline $text
swelt::mismatch::write_file $report $text
puts "mismatch: wrote $report after [format %.0f $seconds] s of ngspice"

if {$budget ne ""} {
    set over [swelt::mismatch::over_budget $all_sigmas $budget]
    foreach code $over {
        puts stderr [format "mismatch: sigma of VOUT at code %d is %.4f %%, above the budget of %s %%" $code [dict get $all_sigmas $code] $budget]
    }
    if {[llength $over] > 0} {error "the budget of $budget % is exceeded at code [join $over {, }]"}
    puts "mismatch: sigma of VOUT within $budget % at every code"
}
