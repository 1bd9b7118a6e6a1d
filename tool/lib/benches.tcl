package provide swelt::benches 1.0
package require swelt::size
package require swelt::limits
package require swelt::ngspice

namespace eval swelt::benches {
    variable names {stability regulation dropout psrr transient core_quiescent headroom}
    variable folder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tool templates]
}

# a value with the SPICE prefix that keeps its mantissa between 1 and 1000
proc swelt::benches::spice {value} {
    if {![string is double -strict $value] || $value <= 0} {error "'$value' is not a positive number"}
    foreach {prefix scale} {{} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} {
        set mantissa [expr {$value / $scale}]
        if {$mantissa >= 1 - 1e-9} {return "[format %.6g $mantissa]$prefix"}
    }
    return [format %.6g $value]
}

# the load step of the undershoot row, as {light edge} in mA and us
proc swelt::benches::load_step {limits full} {
    foreach row [swelt::limits::rows_of $limits transient.undershoot_mv] {
        if {[regexp {from ([0-9.]+) mA to ([0-9.]+) mA with a ([0-9.]+) us edge} [dict get $row about] -> light heavy edge]} {
            if {abs($heavy - $full) > 1e-9} {
                error "the load step of row [dict get $row name] ends at $heavy mA, not at the full load of [format %g $full] mA"
            }
            return [list $light $edge]
        }
    }
    error "no row gives the load step as 'from LIGHT mA to HEAVY mA with a EDGE us edge'"
}

# every placeholder of the templates, from the specification and the design's choices
proc swelt::benches::values {limits_path regulator_path} {
    set spec [swelt::size::specification $limits_path]
    set regulator [swelt::size::regulator $regulator_path]
    set limits [swelt::limits::read $limits_path]
    if {![dict exists $spec corners tt]} {error "$limits_path has no corner tt for the benches' nominal supply"}
    set full [expr {[dict get $spec load] * 1e3}]
    set esr [swelt::limits::at_values $limits esr_mohm]
    if {[llength $esr] == 0} {error "$limits_path: no row names the capacitor's ESR (esr_mohm)"}
    lassign [load_step $limits $full] light edge
    set vin_min [dict get $spec vin_min]
    set vin_max [dict get $spec vin_max]
    set span [expr {$vin_max - $vin_min}]
    set wake [dict get $spec wake code]
    return [dict create \
        VOUT_BASE [format %g [dict get $spec vout_base]] \
        VOUT_STEP [format %g [dict get $spec vout_step]] \
        BETA [format %g [dict get $regulator divider beta]] \
        VDD [format %g [dict get $spec corners tt vdd]] \
        VIN_MIN [format %g $vin_min] \
        VIN_MAX [format %g $vin_max] \
        VIN_SPAN [format %g $span] \
        VIN_STEP [format %g [expr {$span / 10}]] \
        VIN_MIN_NAME [string map {. {}} [format %g $vin_min]] \
        VIN_MAX_NAME [string map {. {}} [format %g $vin_max]] \
        FULL_MA [format %g $full] \
        FULL_A [spice [expr {$full * 1e-3}]] \
        FULL_STEP_A [spice [expr {$full * 1e-4}]] \
        FULL_NAME "[format %g $full]ma" \
        CODE $wake \
        CODE_MAX [dict get $spec code_max] \
        ESR_MOHM [format %g [lindex $esr 0]] \
        CAPACITANCE [spice [dict get $regulator output capacitance]] \
        INDUCTANCE [spice [dict get $regulator output inductance]] \
        UNIT [spice [dict get $regulator buffer unit]] \
        DROPOUT_LOW [format %.2f [expr {[dict get $spec vout_max] - 0.06}]] \
        DROPOUT_HIGH [format %.2f [expr {[dict get $spec vout_max] + [dict get $spec dropout] + 0.05}]] \
        LIGHT_MA [format %g $light] \
        EDGE_US [format %g $edge] \
        RISE_END "[format %g [expr {5 + $edge}]]u" \
        FALL_END "[format %g [expr {40 + $edge}]]u" \
        FLOOR [format %g [dict get $regulator window floor]] \
        VG_MIN [format %g [dict get $regulator window vg_min]]]
}

# one template filled in; a placeholder without a value is an error
proc swelt::benches::fill {text values} {
    set map {}
    dict for {name value} $values {lappend map @$name@ $value}
    set text [string map $map $text]
    if {[regexp {@\w+@} $text left]} {error "no value for the placeholder $left"}
    return $text
}

# the benches as {name text}
proc swelt::benches::write_all {limits_path regulator_path} {
    variable names
    variable folder
    set values [values $limits_path $regulator_path]
    set result {}
    foreach name $names {
        set template [swelt::ngspice::read_text [file join $folder $name.sp] template]
        dict set result $name [fill $template $values]
    }
    return $result
}
