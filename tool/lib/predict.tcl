package provide swelt::predict 1.0
package require swelt::ngspice

namespace eval swelt::predict {}

# name = number lines of an ngspice output; every name asked for must be there once
proc swelt::predict::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
            if {![string is double -strict $value] || $value != $value} {error "$name is not a number: '$value'"}
            if {[dict exists $found $name]} {error "$name is printed twice"}
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {error "no $name in the ngspice output"}
    }
    return $found
}

# each row {where figure predicted measured}; a ratio beyond the tolerance either way fails
proc swelt::predict::compare {rows tolerance} {
    if {![string is double -strict $tolerance] || $tolerance <= 1} {
        error "the tolerance must be a factor above 1, not '$tolerance'"
    }
    if {[llength $rows] == 0} {error "no predictions to compare"}
    set verdicts {}
    foreach row $rows {
        if {[llength $row] != 4} {error "a comparison row needs where, figure, predicted and measured: '$row'"}
        lassign $row where figure predicted measured
        foreach value [list $predicted $measured] {
            if {![string is double -strict $value] || $value != $value || $value <= 0} {
                error "$where $figure: '$value' is not a positive number"
            }
        }
        set ratio [expr {$measured / $predicted}]
        set verdict [expr {$ratio <= $tolerance && $ratio >= 1.0 / $tolerance ? "pass" : "fail"}]
        lappend verdicts [list $where $figure $predicted $measured $ratio $verdict]
    }
    return $verdicts
}

proc swelt::predict::header {corner} {
    return "[swelt::ngspice::corner_models $corner]\n"
}

proc swelt::predict::passives_deck {corner buffer} {
    set shift [lindex [dict get $buffer shift] 1]
    set zero [lindex [dict get $buffer zero] 1]
    lassign [dict get $buffer zero_cap] device w l
    set text "* passives of ldo_buffer at one corner\n[header $corner]"
    append text "xshift a 0 0 sky130_fd_pr__res_high_po_0p35 l=$shift\nvshift a 0 0.05\n"
    append text "xzero b 0 0 sky130_fd_pr__res_high_po_0p35 l=$zero\nvzero b 0 0.05\n"
    append text "xcap c 0 sky130_fd_pr__$device w=$w l=$l\nvcap c 0 dc 0 ac 1\n"
    append text ".control\nset num_threads=1\nop\n"
    append text "let r_segment_shift = 0.05 / abs(i(vshift))\nlet r_segment_zero = 0.05 / abs(i(vzero))\n"
    append text "echo \"r_segment_shift = \$&r_segment_shift\"\necho \"r_segment_zero = \$&r_segment_zero\"\n"
    append text "ac lin 1 1e6 1e6\nlet c_each_zero = abs(imag(i(vcap))) / (2 * pi * 1e6)\n"
    append text "echo \"c_each_zero = \$&c_each_zero\"\n.endc\n.end\n"
    return $text
}

# the buffer bench with the corner's models, supply and load
proc swelt::predict::bench_deck {root corner load} {
    set path [file join $root benches buffer.sp]
    if {![file exists $path]} {error "no bench $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set count [regsub -line {^\.lib .*$} $text [string map {\\ \\\\ & \\&} [string trimright [header $corner]]] text]
    if {$count != 1} {error "$path must hold exactly one .lib line"}
    foreach cell {ldo_buffer ldo_pass} {
        set count [regsub -line "^\\.include \\S*$cell\\.spice$" $text ".include [file join $root cells $cell.spice]" text]
        if {$count != 1} {error "$path must include $cell.spice once"}
    }
    if {![regsub -line {^(\.param .*)vdd=\S+} $text "\\1vdd=[dict get $corner vdd]" text] ||
        ![regsub -line {^(\.param .*)load_ma=\S+} $text "\\1load_ma=$load" text]} {
        error "$path has no .param line with vdd and load_ma"
    }
    return $text
}
