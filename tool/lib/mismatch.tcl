package provide swelt::mismatch 1.0
package require swelt::ngspice

namespace eval swelt::mismatch {
    variable cells {ldo_core ldo_buffer ldo_pass}

    # matched groups: name, cell, hand calculation, instance patterns. The
    # cascode patterns take a digit, so that xpcn and xpcb stay in the bias.
    variable groups {
        pair      ldo_core    yes  {xe1* xe2*}
        sinks     ldo_core    yes  {xns*}
        mirror    ldo_core    yes  {xpm*}
        cascodes  ldo_core    no   {xcn[0-9]* xpc[0-9]*}
        bias      ldo_core    no   {xnb xnp xpb xpbuf xtg xtr xtp xpt[0-9]* xpcn xncn xrcp xpcb xncp}
        divider   ldo_core    no   {xrd* xrl* xnd}
        shelf     ldo_core    no   {xrs*}
        enable    ldo_core    no   {xpi xni xnbx xptx xppx xnx1 xnx2 xpex}
        buffer    ldo_buffer  no   {*}
        pass      ldo_pass    no   {*}
    }

    # one side of the input pair, for gm_ea
    variable side {xe1*}
    variable beta 0.5

    # target of code k: base + k x step, in V
    variable base 0.8
    variable step 0.02

    # the kit divides each mismatch draw by sqrt(l*w*mult) and uses mult nowhere
    # else, so this value removes a device's mismatch and keeps its DC behaviour
    variable quiet 1e12

    variable per_run 20
}

proc swelt::mismatch::kit {} {
    return [file join [swelt::ngspice::pdk_root] sky130A libs.tech combined]
}

interp alias {} swelt::mismatch::read_file {} swelt::ngspice::read_text
interp alias {} swelt::mismatch::write_file {} swelt::ngspice::write_text

proc swelt::mismatch::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# statements of a netlist as {first last text}, continuation lines joined
proc swelt::mismatch::statements {text} {
    set result {}
    set index -1
    foreach line [split $text \n] {
        incr index
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && [llength $result] > 0} {
            lassign [lindex $result end] first last joined
            lset result end [list $first $index "$joined [string range $trimmed 1 end]"]
        } elseif {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            lappend result [list $index $index $trimmed]
        }
    }
    return $result
}

# kit device instances of a cell: instance -> {device kind w l first last}
proc swelt::mismatch::devices {text name} {
    set found {}
    foreach statement [statements $text] {
        lassign $statement first last joined
        set words [regexp -all -inline {\S+} [string tolower $joined]]
        if {[string index [lindex $words 0] 0] ne "x"} continue
        set positional [lsearch -all -inline -not $words *=*]
        if {![regexp {^sky130_fd_pr__(\S+)$} [lindex $positional end] -> device]} continue
        set instance [lindex $words 0]
        if {[dict exists $found $instance]} {error "$instance appears twice in $name"}
        switch -glob $device {
            cap_* {set kind capacitor}
            ?fet_* {set kind fet}
            res_* {set kind resistor}
            default {set kind other}
        }
        set record [dict create device $device kind $kind w {} l {} first $first last $last]
        foreach word [lsearch -all -inline $words *=*] {
            lassign [split $word =] key value
            if {$key in {w l}} {dict set record $key $value}
        }
        dict set found $instance $record
    }
    return $found
}

# members of each group as {cell instances}; every device of the inventory
# (cell -> devices) but the capacitors falls in exactly one group
proc swelt::mismatch::assign {groups inventory} {
    set members {}
    set owners {}
    foreach {group cell hand patterns} $groups {
        if {![dict exists $inventory $cell]} {error "group $group names $cell, which was not read"}
        set chosen {}
        foreach pattern $patterns {
            set matched 0
            dict for {instance record} [dict get $inventory $cell] {
                if {[dict get $record kind] eq "capacitor" || ![string match $pattern $instance]} continue
                incr matched
                if {$instance ni $chosen} {lappend chosen $instance}
            }
            if {$matched == 0} {error "pattern $pattern of group $group matches no device of $cell"}
        }
        foreach instance $chosen {dict lappend owners [list $cell $instance] $group}
        dict set members $group [list $cell $chosen]
    }
    dict for {cell devices} $inventory {
        dict for {instance record} $devices {
            if {[dict get $record kind] eq "capacitor"} continue
            set key [list $cell $instance]
            if {![dict exists $owners $key]} {error "$instance of $cell falls in no group"}
            set found [dict get $owners $key]
            if {[llength $found] > 1} {error "$instance of $cell falls in two groups or more: [join $found {, }]"}
        }
    }
    return $members
}

# a cell with the mismatch of every kit device outside keep removed
proc swelt::mismatch::quieten {text devices keep} {
    variable quiet
    set lines [split $text \n]
    dict for {instance record} $devices {
        if {[dict get $record kind] eq "capacitor" || $instance in $keep} continue
        set first [dict get $record first]
        set last [dict get $record last]
        for {set index $first} {$index <= $last} {incr index} {
            lset lines $index [regsub -all -nocase {\s+mult=\S+} [lindex $lines $index] {}]
        }
        lset lines $last "[lindex $lines $last] mult=$quiet"
    }
    return [join $lines \n]
}

# the name of the ldo_core instance in the bench
proc swelt::mismatch::core_instance {bench path} {
    foreach statement [statements $bench] {
        set words [regexp -all -inline {\S+} [string tolower [lindex $statement 2]]]
        set positional [lsearch -all -inline -not $words *=*]
        if {[string index [lindex $words 0] 0] eq "x" && [lindex $positional end] eq "ldo_core"} {
            return [lindex $words 0]
        }
    }
    error "$path holds no instance of ldo_core"
}

# first and last line of the control block
proc swelt::mismatch::control_lines {lines path} {
    set starts [lsearch -all -regexp $lines {(?i)^\s*\.control\s*$}]
    set ends [lsearch -all -regexp $lines {(?i)^\s*\.endc\s*$}]
    if {[llength $starts] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $starts 0]} {
        error "$path must hold exactly one .control block"
    }
    return [list [lindex $starts 0] [lindex $ends 0]]
}

proc swelt::mismatch::control {bench path} {
    set lines [split $bench \n]
    lassign [control_lines $lines $path] start end
    return [join [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] \n]
}

proc swelt::mismatch::literal {text} {
    string map {\\ \\\\ & \\&} $text
}

# the bench's deck with its .lib line replaced by header, its cells included
# from includes (cell -> path), .param values set and its control block replaced
proc swelt::mismatch::deck {bench path header includes parameters body} {
    set lines [split $bench \n]
    lassign [control_lines $lines $path] start end
    set text [join [lreplace $lines $start $end .control $body .endc] \n]
    set count [regsub -all -line -nocase {^\.lib\s.*$} $text [literal $header] text]
    if {$count == 0} {error "$path has no .lib line"}
    if {$count > 1} {error "$path has $count .lib lines, not one"}
    dict for {cell file} $includes {
        set pattern "^\\.include\\s+\"?(\\S*/)?$cell\\.spice\"?\\s*$"
        set count [regsub -all -line -nocase $pattern $text [literal ".include $file"] text]
        if {$count != 1} {error "$path must include $cell.spice exactly once, not $count times"}
    }
    dict for {name value} $parameters {
        set count [regsub -all -line -nocase "^(\\.param\\s.*\\m)$name=\\S+" $text "\\1$name=$value" text]
        if {$count != 1} {error "$path must set $name exactly once in its .param lines"}
    }
    return $text
}

# the bench's measurement once for each seed. setseed and reset draw the
# same values as a fresh run with .option seed, but a deck that holds
# .option seed draws with it again at every reset, so the deck holds none.
# destroy all keeps a failed op from leaving the last sample's vectors.
proc swelt::mismatch::sample_control {body seeds} {
    set measure [join [lsearch -all -inline -not -regexp [split $body \n] {^\s*set\s+num_threads}] \n]
    set text "set num_threads=1"
    foreach seed $seeds {
        append text "\nsetseed $seed\nreset\ndestroy all\necho \"seed = $seed\"\n$measure"
    }
    return $text
}

# the seeds of a run split into runs of per_run samples at most
proc swelt::mismatch::chunks {first count} {
    variable per_run
    set result {}
    for {set start 0} {$start < $count} {incr start $per_run} {
        set seeds {}
        for {set index $start} {$index < min($count, $start + $per_run)} {incr index} {
            lappend seeds [expr {$first + $index}]
        }
        lappend result $seeds
    }
    return $result
}

proc swelt::mismatch::samples {output count} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*vout_error_pct\s*=\s*(.*?)\s*$} $line -> value]} {
            if {![number $value]} {error "vout_error_pct is not a number: '$value'"}
            lappend values $value
        }
    }
    if {[llength $values] == 0} {error "no vout_error_pct in the ngspice output"}
    if {[llength $values] != $count} {
        error "ngspice printed vout_error_pct [llength $values] times for $count samples"
    }
    return $values
}

# gm of each instance asked for, from print lines @m.CORE.INSTANCE.msky130_fd_pr__DEVICE[gm] = value
proc swelt::mismatch::gm_values {output core instances} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*@m\.([^.\s]+)\.([^.\s]+)\.msky130_fd_pr__\S+\[gm\]\s*=\s*(\S+)\s*$} $line -> where instance value]
            && $where eq $core} {
            if {![number $value] || $value <= 0} {error "gm of $instance is not a positive number: '$value'"}
            dict set found $instance $value
        }
    }
    foreach instance $instances {
        if {![dict exists $found $instance]} {error "no gm of $instance in the ngspice output"}
    }
    return $found
}

proc swelt::mismatch::gm_control {core devices instances} {
    set text "set num_threads=1\nop"
    foreach instance $instances {
        append text "\nprint @m.$core.$instance.msky130_fd_pr__[dict get $devices $instance device]\[gm\]"
    }
    return $text
}

# A_VT of each FET device in V um
proc swelt::mismatch::constants {path devices} {
    set text [read_file $path "matching constants"]
    set found {}
    foreach device $devices {
        set name sw_mm_vth0_sky130_fd_pr__$device
        if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "no matching constant $name in $path"
        }
        if {![number $value] || $value <= 0} {error "$name in $path is not a positive number: '$value'"}
        dict set found $device $value
    }
    return $found
}

# sigma of VOUT in V from the VT of each instance, referred to the input pair
proc swelt::mismatch::hand {instances devices gm constants gm_ea beta} {
    set sum 0.0
    foreach instance $instances {
        set record [dict get $devices $instance]
        set w [dict get $record w]
        set l [dict get $record l]
        if {![number $w] || ![number $l]} {error "$instance has no plain w and l in um"}
        set sigma_vt [expr {[dict get $constants [dict get $record device]] / sqrt($w * $l)}]
        set sum [expr {$sum + ([dict get $gm $instance] / $gm_ea * $sigma_vt) ** 2}]
    }
    return [expr {sqrt($sum) / $beta}]
}

proc swelt::mismatch::sigma {values} {
    set count [llength $values]
    if {$count < 2} {error "a sigma needs two samples or more, not $count"}
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [expr {sqrt($sum / ($count - 1))}]
}

# share of the sum of variances, group -> sigma
proc swelt::mismatch::shares {sigmas} {
    set total 0.0
    dict for {group value} $sigmas {set total [expr {$total + $value ** 2}]}
    if {$total <= 0} {error "no group varies VOUT"}
    set result {}
    dict for {group value} $sigmas {dict set result $group [expr {$value ** 2 / $total}]}
    return $result
}

proc swelt::mismatch::largest {shares} {
    set best {}
    dict for {group share} $shares {
        if {$best eq "" || $share > [dict get $shares $best]} {set best $group}
    }
    return $best
}

proc swelt::mismatch::rss {sigmas} {
    set total 0.0
    dict for {group value} $sigmas {set total [expr {$total + $value ** 2}]}
    return [expr {sqrt($total)}]
}

# codes whose sigma of all (code -> %) exceeds the budget in %
proc swelt::mismatch::over_budget {sigmas budget} {
    if {![number $budget] || $budget <= 0} {error "the budget must be a positive percentage, not '$budget'"}
    set over {}
    dict for {code value} $sigmas {
        if {$value > $budget} {lappend over $code}
    }
    return $over
}

proc swelt::mismatch::target {code} {
    variable base
    variable step
    return [expr {$base + $code * $step}]
}

# the budget of one code; sigmas (group -> %) and all in % of the target,
# hands (group -> V, or empty where not computed), sizes (group -> devices)
proc swelt::mismatch::table {code count sigmas all hands sizes} {
    if {![number $all] || $all <= 0} {error "the run of all devices does not vary VOUT at code $code"}
    set target [target $code]
    set mv [expr {$target * 10}]
    set shares [shares $sigmas]
    set best [largest $shares]
    set rss [rss $sigmas]
    set lines [list [format "code %d, target %.2f V, %d samples" $code $target $count]]
    lappend lines [format "%-9s %7s %9s %9s %7s %9s %9s" group devices sigma_mv sigma_pct share hand_mv run/hand]
    dict for {group sigma} $sigmas {
        set hand [dict get $hands $group]
        set shown [expr {$hand eq "" ? [format " %19s" "not computed"]
            : [format " %9.3f %9.2f" [expr {$hand * 1e3}] [expr {$sigma * $mv / ($hand * 1e3)}]]}]
        lappend lines [format "%-9s %7d %9.3f %9.4f %7.3f%s" $group [dict get $sizes $group] \
            [expr {$sigma * $mv}] $sigma [dict get $shares $group] $shown]
    }
    lappend lines [format "%-9s %7s %9.3f %9.4f" rss "" [expr {$rss * $mv}] $rss]
    lappend lines [format "%-9s %7d %9.3f %9.4f" all [dict get $sizes all] [expr {$all * $mv}] $all]
    lappend lines "sigma_all_mv_code$code = [format %.4g [expr {$all * $mv}]]"
    lappend lines "sigma_all_pct_code$code = [format %.4g $all]"
    lappend lines "rss_mv_code$code = [format %.4g [expr {$rss * $mv}]]"
    lappend lines "rss_ratio_code$code = [format %.3f [expr {$rss / $all}]]"
    lappend lines "largest_code$code = $best"
    lappend lines "largest_share_code$code = [format %.3f [dict get $shares $best]]"
    set hand [dict get $hands $best]
    if {$hand eq ""} {
        lappend lines "hand_mv_code$code = not computed"
        lappend lines "hand_ratio_code$code = not computed"
    } else {
        lappend lines "hand_mv_code$code = [format %.4g [expr {$hand * 1e3}]]"
        lappend lines "hand_ratio_code$code = [format %.3f [expr {[dict get $sigmas $best] * $mv / ($hand * 1e3)}]]"
    }
    return [join $lines \n]
}
