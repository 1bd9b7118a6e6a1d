package provide swelt::corners 1.0
package require swelt::ngspice

namespace eval swelt::corners {
    variable kits {sky130}
}

# corners of the specification, as a dict of name -> {process temp vdd res cap}
proc swelt::corners::read {path} {
    variable kits
    if {![file exists $path]} {error "no specification file $path"}
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set corners {}
    set kit {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {dict set corners [dict get $current name] $current}
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        set value [string trim $value \"]
        if {$key eq "kit" && !$inside} {set kit $value}
        if {$inside} {dict set current $key $value}
    }
    if {$inside} {dict set corners [dict get $current name] $current}

    if {$kit ni $kits} {error "$path: kit '$kit' is not one the tool knows ([join $kits {, }])"}
    if {[dict size $corners] == 0} {error "$path: no corners"}
    dict for {name corner} $corners {
        foreach key {process temp vdd} {
            if {![dict exists $corner $key]} {error "$path: corner $name has no $key"}
        }
        if {![string is double -strict [dict get $corner temp]]} {
            error "$path: corner $name has a temperature that is not a number"
        }
    }
    return $corners
}

# model library section for a corner
proc swelt::corners::models {} {
    return [file join [swelt::ngspice::pdk_root] sky130A libs.tech combined sky130.lib.spice]
}
