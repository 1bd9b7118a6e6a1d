package provide swelt::limits 1.0

namespace eval swelt::limits {
    variable kits {sky130}
    variable numeric {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$}
}

# the limits file as a dict of kind, kit, corners and rows
proc swelt::limits::read {path} {
    variable kits
    if {![file isfile $path]} {error "no limits file $path"}
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set lines [split [::read $channel] \n]
    close $channel

    # every key line goes to the top level or to the table opened last, as
    # key -> {type value line}, and each table as section, header line, keys
    set top {}
    set tables {}
    set section {}
    set number 0
    foreach line $lines {
        incr number
        set where $path:$number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[string index $line 0] eq "\["} {
            if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
                set header "\[\[$name\]\]"
            } elseif {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $line -> name]} {
                set header "\[$name\]"
            } else {
                error "$where: cannot read '$line'"
            }
            if {$header ni {[[corner]] [[spec]]}} {
                error "$where: section $header is neither \[\[corner\]\] nor \[\[spec\]\]"
            }
            if {$section ne ""} {lappend tables $section $opened $keys}
            set section $name
            set opened $number
            set keys {}
            continue
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$where: cannot read '$line'"
        }
        lassign [value $where $text 0] type content next
        set rest [string trimleft [string range $text $next end]]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "$where: cannot read '$rest' after the value of $key"
        }
        if {$section eq ""} {
            set top [store $where $top $key [list $type $content $number]]
        } else {
            set keys [store $where $keys $key [list $type $content $number]]
        }
    }
    if {$section ne ""} {lappend tables $section $opened $keys}

    # kind and kit
    set result {}
    foreach key {kind kit} {
        if {![dict exists $top $key]} {error "$path: no $key"}
        lassign [dict get $top $key] type content line
        if {$type ne "string"} {error "$path:$line: $key is not a string"}
        dict set result $key $content
    }
    lassign [dict get $top kit] type kit line
    if {$kit ni $kits} {error "$path:$line: kit '$kit' is not one the tool knows ([join $kits {, }])"}

    # corners and rows
    set corners {}
    set rows {}
    set first {corner {} row {}}
    foreach {section opened keys} $tables {
        set where $path:$opened
        if {$section eq "corner"} {
            foreach key {name process vdd temp} {
                if {![dict exists $keys $key]} {error "$where: corner has no $key"}
            }
            set name [plain [dict get $keys name]]
            foreach key {vdd temp} {
                lassign [dict get $keys $key] type content line
                if {$type ne "number"} {error "$path:$line: corner $name has a $key that is not a number"}
            }
            if {[dict exists $corners $name]} {
                error "$where: corner $name is given twice (first on line [dict get $first corner $name])"
            }
            dict set first corner $name $opened
            dict set corners $name [dict map {key entry} $keys {plain $entry}]
            continue
        }

        if {![dict exists $keys name]} {error "$where: row has no name"}
        set name [plain [dict get $keys name]]
        if {![dict exists $keys figure]} {error "$where: row $name has no figure"}
        foreach key {min max} {
            if {![dict exists $keys $key]} continue
            lassign [dict get $keys $key] type content line
            if {$type ne "number"} {error "$path:$line: row $name has a $key that is not a number"}
        }
        if {[dict exists $first row $name]} {
            error "$where: row $name is given twice (first on line [dict get $first row $name])"
        }
        dict set first row $name $opened
        set row [dict map {key entry} $keys {plain $entry}]
        if {[dict exists $keys at]} {
            lassign [dict get $keys at] type content line
            if {$type ne "table"} {error "$path:$line: row $name has an at that is not an inline table"}
            dict set row at [dict map {key entry} $content {
                lassign $entry type item
                if {$type eq "array"} {set item} else {list $item}
            }]
        }
        lappend rows $row
    }
    if {[dict size $corners] == 0} {error "$path: no corners"}

    dict set result corners $corners
    dict set result rows $rows
    return $result
}

proc swelt::limits::row {limits name} {
    foreach row [dict get $limits rows] {
        if {[dict get $row name] eq $name} {return $row}
    }
    error "no row $name in the limits"
}

proc swelt::limits::rows_of {limits figure} {
    set result {}
    foreach row [dict get $limits rows] {
        if {[dict get $row figure] eq $figure} {lappend result $row}
    }
    return $result
}

proc swelt::limits::at_values {limits key} {
    set values {}
    foreach row [dict get $limits rows] {
        if {[dict exists $row at $key]} {lappend values {*}[dict get $row at $key]}
    }
    foreach value $values {
        if {![string is double -strict $value]} {error "at value '$value' of $key is not a number"}
    }
    return [lsort -real -unique $values]
}

# a key into a table that must not hold it yet
proc swelt::limits::store {where table key entry} {
    if {[dict exists $table $key]} {
        error "$where: $key is given twice in one table (first on line [lindex [dict get $table $key] 2])"
    }
    dict set table $key $entry
    return $table
}

# a typed entry as a plain Tcl value
proc swelt::limits::plain {entry} {
    lassign $entry type content
    if {$type eq "table"} {
        return [dict map {key item} $content {plain $item}]
    }
    return $content
}

# one value of text from index on, as {type content next}: a number keeps its
# text, a string loses its quotes, a boolean becomes 1 or 0, an array becomes a
# list and an inline table a dict of key -> {type content}
proc swelt::limits::value {where text index} {
    variable numeric
    set index [skip $text $index]
    set first [string index $text $index]

    if {$first eq "\""} {
        return [quoted $where $text $index]
    }

    if {$first eq "\["} {
        set items {}
        set index [skip $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\]"} {
            if {$index >= [string length $text]} {error "$where: unterminated array"}
            lassign [value $where $text $index] type item index
            if {$type ni {number string}} {error "$where: an array can hold only numbers and strings"}
            lappend items $item
            set index [skip $text $index]
            set next [string index $text $index]
            if {$next eq ","} {
                set index [skip $text [expr {$index + 1}]]
            } elseif {$next eq ""} {
                error "$where: unterminated array"
            } elseif {$next ne "\]"} {
                error "$where: cannot read '[string range $text $index end]' in an array"
            }
        }
        return [list array $items [expr {$index + 1}]]
    }

    if {$first eq "\{"} {
        set keys {}
        set index [skip $text [expr {$index + 1}]]
        if {[string index $text $index] eq "\}"} {
            return [list table {} [expr {$index + 1}]]
        }
        while 1 {
            if {$index >= [string length $text]} {error "$where: unterminated inline table"}
            set rest [string range $text $index end]
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*} $rest pair key]} {
                error "$where: cannot read '$rest' in an inline table"
            }
            if {[dict exists $keys $key]} {error "$where: $key is given twice in one table"}
            lassign [value $where $text [expr {$index + [string length $pair]}]] type item index
            if {$type ni {number string array}} {
                error "$where: $key in an inline table must be a number, a string or an array"
            }
            dict set keys $key [list $type $item]
            set index [skip $text $index]
            set next [string index $text $index]
            if {$next eq "\}"} break
            if {$next eq ""} {error "$where: unterminated inline table"}
            if {$next ne ","} {
                error "$where: cannot read '[string range $text $index end]' in an inline table"
            }
            set index [skip $text [expr {$index + 1}]]
        }
        return [list table $keys [expr {$index + 1}]]
    }

    regexp {^[^\s,\]\}#]*} [string range $text $index end] token
    set next [expr {$index + [string length $token]}]
    if {$token eq ""} {
        if {[string trim $text] eq ""} {error "$where: no value"}
        error "$where: no value at '[string range $text $index end]'"
    }
    if {$token in {true false}} {
        return [list boolean [expr {$token eq "true"}] $next]
    }
    if {[regexp $numeric $token]} {
        return [list number $token $next]
    }
    error "$where: '$token' is not a number, string, boolean, array or inline table"
}

# a double-quoted string from its opening quote
proc swelt::limits::quoted {where text index} {
    set escapes [dict create b \b t \t n \n f \f r \r \" \" \\ \\]
    set content {}
    set length [string length $text]
    for {incr index} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\""} {
            return [list string $content [expr {$index + 1}]]
        }
        if {$char ne "\\"} {
            append content $char
            continue
        }
        if {[incr index] >= $length} break
        set code [string index $text $index]
        if {[dict exists $escapes $code]} {
            append content [dict get $escapes $code]
        } elseif {$code eq "u" && [regexp {^[0-9A-Fa-f]{4}} [string range $text $index+1 end] digits]} {
            append content [format %c [scan $digits %x]]
            incr index 4
        } else {
            error "$where: unknown escape \\$code in a string"
        }
    }
    error "$where: unterminated string"
}

proc swelt::limits::skip {text index} {
    while {[string is space -strict [string index $text $index]]} {incr index}
    return $index
}
