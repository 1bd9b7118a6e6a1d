package provide swelt::tables 1.0

namespace eval swelt::tables {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tables]
    variable template [file join $root sweeps tables mosfet.sp]
    variable devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt}
    variable lengths {0.15 0.18 0.2 0.22 0.25 0.35 0.5 1 2 4 20}
    variable width 5

    # tables of a kit device at another reference width, as name {device width lengths}
    variable variants {
        pfet_01v8/200 {pfet_01v8 200 {0.15 0.18 0.2 0.22 0.25}}
        nfet_01v8_lvt/0.7 {nfet_01v8_lvt 0.7 {4}}
    }

    variable grid {vgs {0 1.98 0.022} vds {0 1.98 0.055} vsb {0 0.99 0.099}}
    variable columns {l vgs vds vsb id gm gds gmb cgg cdd css}
    variable figures {id gm gds gmb cgg cdd css}

    # loaded tables, by file path
    variable header
    variable spans
    variable blocks
    array set header {}
    array set spans {}
    array set blocks {}
}

proc swelt::tables::directory {args} {
    variable folder
    if {[llength $args] > 1} {error "usage: swelt::tables::directory ?path?"}
    if {[llength $args] == 1} {set folder [file normalize [lindex $args 0]]}
    return $folder
}

proc swelt::tables::corners {} {
    variable folder
    if {![file isdirectory $folder]} {error "no table folder $folder, run tool/swelt tables"}
    set names {}
    foreach path [lsort [glob -nocomplain -types d -directory $folder *]] {
        if {[llength [glob -nocomplain -directory $path *.tbl]] > 0} {
            lappend names [file tail $path]
        }
    }
    if {[llength $names] == 0} {error "no tables in $folder, run tool/swelt tables"}
    return $names
}

proc swelt::tables::lengths {corner device} {
    variable spans
    set path [load $corner $device]
    set result {}
    foreach {token start next} $spans($path) {lappend result $token}
    return $result
}

proc swelt::tables::lookup {corner device length width vgs vds vsb} {
    variable blocks
    variable figures
    set key [block $corner $device $length]
    set scale [scale $key $width]
    lassign $blocks($key) vgsGrid vdsGrid vsbGrid data
    lassign [locate vgs $vgsGrid $vgs] i ti
    lassign [locate vds $vdsGrid $vds] j tj
    lassign [locate vsb $vsbGrid $vsb] k tk
    set values [interpolate $data [llength $vgsGrid] [llength $vdsGrid] $i $ti $j $tj $k $tk]
    set result {}
    foreach figure $figures value $values {
        dict set result $figure [expr {$value * $scale}]
    }
    return $result
}

proc swelt::tables::vgs_at {corner device length width id vds vsb} {
    variable blocks
    set key [block $corner $device $length]
    set scale [scale $key $width]
    if {![string is double -strict $id]} {error "id '$id' is not a number"}
    lassign $blocks($key) vgsGrid vdsGrid vsbGrid data
    lassign [locate vds $vdsGrid $vds] j tj
    lassign [locate vsb $vsbGrid $vsb] k tk
    set count [llength $vgsGrid]
    set nvds [llength $vdsGrid]
    set currents [currents $data $count $nvds $j $tj $k $tk]

    # first crossing from the bottom of the table, exactly the inverse of lookup along vgs
    set target [expr {$id / $scale}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set low [lindex $currents $i]
        set high [lindex $currents $i+1]
        if {$low == $target} {return [lindex $vgsGrid $i]}
        if {($low - $target) * ($high - $target) < 0} {
            set start [lindex $vgsGrid $i]
            set step [expr {[lindex $vgsGrid $i+1] - $start}]
            return [expr {$start + ($target - $low) / ($high - $low) * $step}]
        }
    }
    if {[lindex $currents end] == $target} {return [lindex $vgsGrid end]}
    set least [expr {[tcl::mathfunc::min {*}$currents] * $scale}]
    set greatest [expr {[tcl::mathfunc::max {*}$currents] * $scale}]
    error "id $id A is outside the table's range of $least to $greatest A at vds $vds V and vsb $vsb V\
        ($device, L $length um, W $width um, $corner)"
}

# device names the tables answer to, the kit's devices and then the variants
proc swelt::tables::names {} {
    variable devices
    variable variants
    return [concat $devices [dict keys $variants]]
}

# the table that answers for a device at one width: its own variant where there is one,
# because a narrow device does not scale from the 5 um table (the cascode bias diode
# of ldo_core is 0.7 um wide and read 27 mV low in VGS from it)
proc swelt::tables::table_name {device width} {
    variable variants
    set name $device/[format %g $width]
    if {[dict exists $variants $name]} {return $name}
    return $device
}

# kit device, reference width, lengths and file name behind a device name
proc swelt::tables::reference {name} {
    variable devices
    variable variants
    variable width
    variable lengths
    if {[dict exists $variants $name]} {
        lassign [dict get $variants $name] device wide chosen
        return [dict create device $device width $wide lengths $chosen file ${device}_w$wide]
    }
    if {[string first / $name] >= 0} {
        error "unknown variant $name (variants: [join [dict keys $variants] {, }])"
    }
    if {$name ni $devices} {error "unknown device $name (known: [join [names] {, }])"}
    return [dict create device $name width $width lengths $lengths file $name]
}

# table file of a corner and device, after the checks on names and folders
proc swelt::tables::path {corner device} {
    variable folder
    set file [dict get [reference $device] file]
    if {![file isdirectory [file join $folder $corner]]} {
        error "no folder for corner $corner in $folder, run tool/swelt tables"
    }
    set path [file join $folder $corner $file.tbl]
    if {![file exists $path]} {
        error "no table for $device at corner $corner in $folder, run tool/swelt tables"
    }
    return $path
}

# header and the span of each length, whose rows are read on first use
proc swelt::tables::load {corner device} {
    variable header
    variable spans
    variable columns
    set path [path $corner $device]
    if {[info exists spans($path)]} {return $path}

    # iso8859-1 keeps one character to a byte, so tell and seek agree with string lengths
    set channel [open $path]
    fconfigure $channel -translation lf -encoding iso8859-1
    set size [file size $path]
    try {
        set number 0
        set info {}
        while {1} {
            set start [tell $channel]
            if {[gets $channel line] < 0} break
            incr number
            if {[string index $line 0] ne "#"} break
            if {$number > 1} {
                if {![regexp {^\s*(\S+)\s+(.*?)\s*$} [string range $line 1 end] -> key value]} {
                    error "$path:$number: cannot read header line '$line'"
                }
                dict set info $key $value
            }
        }
        foreach key {device corner width columns} {
            if {![dict exists $info $key]} {error "$path: no $key in the header"}
        }
        set expected [reference $device]
        set kit [dict get $expected device]
        if {[dict get $info device] ne "sky130_fd_pr__$kit"} {
            error "$path: header names device [dict get $info device], not sky130_fd_pr__$kit"
        }
        if {[dict get $info corner] ne $corner} {
            error "$path: header names corner [dict get $info corner], not $corner"
        }
        set reference [lindex [dict get $info width] 0]
        if {![string is double -strict $reference] || $reference <= 0} {
            error "$path: width '[dict get $info width]' is not a positive number"
        }
        if {abs($reference - [dict get $expected width]) > 1e-9} {
            error "$path: header gives a width of $reference um\
                where $device has a reference width of [dict get $expected width] um"
        }
        dict set info width $reference
        if {[dict get $info columns] ne $columns} {
            error "$path: columns '[dict get $info columns]' where '$columns' are expected"
        }
        dict set info stamp [list [file mtime $path] $size]

        # spans of lengths in rising order, each found by bisection on the byte offset
        set found {}
        set offset $start
        while {$offset < $size} {
            lassign [row_at $channel $offset $size] begin token
            if {$token eq ""} {
                if {[string trim [read $channel]] ne ""} {
                    error "[line_of $path $offset]: an empty line among the rows"
                }
                break
            }
            if {![string is double -strict $token]} {
                error "[line_of $path $offset]: length '$token' is not a number"
            }
            if {[llength $found] > 0 && $token <= [lindex $found end-2]} {
                error "[line_of $path $offset]: length $token after [lindex $found end-2], the rows of each length\
                    must be together and the lengths must rise"
            }
            set low $offset
            set high $size
            while {$low < $high} {
                set middle [expr {($low + $high) / 2}]
                lassign [row_at $channel $middle $size] begin other
                if {$begin >= $size || $other ne $token} {set high $middle} else {set low [expr {$middle + 1}]}
            }
            set next [lindex [row_at $channel $low $size] 0]
            lappend found $token $offset $next
            set offset $next
        }
        if {[llength $found] == 0} {error "$path: no rows"}
    } finally {
        close $channel
    }

    set header($path) $info
    set spans($path) $found
    return $path
}

# start and first field of the first row that starts at or after a byte offset
proc swelt::tables::row_at {channel offset size} {
    if {$offset >= $size} {return [list $size {}]}
    seek $channel [expr {$offset - 1}]
    gets $channel
    set begin [tell $channel]
    if {$begin < 0 || [gets $channel line] < 0} {return [list $size {}]}
    return [list $begin [lindex [split [string trimleft $line] " "] 0]]
}

# file and line of a byte offset, plus a number of rows, for messages
proc swelt::tables::line_of {path offset {rows 0}} {
    set channel [open $path]
    fconfigure $channel -translation lf -encoding iso8859-1
    set text [read $channel $offset]
    close $channel
    return "$path:[expr {[string length $text] - [string length [string map {\n {}} $text]] + 1 + $rows}]"
}

# rows of one length, read and checked on first use
proc swelt::tables::block {corner device length} {
    variable header
    variable spans
    variable blocks
    variable columns
    set path [load $corner $device]
    if {![string is double -strict $length]} {error "length '$length' is not a number"}
    set chosen {}
    foreach {token start next} $spans($path) {
        if {abs($token - $length) <= 0.001 + 1e-9} {
            set chosen [list $token $start $next]
            break
        }
    }
    if {$chosen eq ""} {
        error "length $length um is not in the table of $device at $corner\
            (lengths there: [join [lengths $corner $device] {, }] um)"
    }
    lassign $chosen token start next
    set key $path,$token
    if {[info exists blocks($key)]} {return $key}

    set channel [open $path]
    fconfigure $channel -translation lf -encoding iso8859-1
    seek $channel $start
    set data [string trimright [read $channel [expr {$next - $start}]] \n]
    close $channel
    if {[list [file mtime $path] [file size $path]] ne [dict get $header($path) stamp]} {
        error "$path changed after it was first read"
    }

    set pattern "%s[string repeat { %g} [expr {[llength $columns] - 1}]] %n"
    set points {}
    set vgsList {}
    set vdsList {}
    set vsbList {}
    set number 0
    foreach line [split $data \n] {
        set count [scan $line $pattern l vgs vds vsb id gm gds gmb cgg cdd css used]
        if {$count != [llength $columns] + 1 || $used != [string length $line]} {
            set where [line_of $path $start $number]
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $columns]} {
                error "$where: [llength $fields] columns where [llength $columns] are expected"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {error "$where: '$field' is not a number"}
            }
            error "$where: cannot read '$line'"
        }
        if {$l ne $token} {
            error "[line_of $path $start $number]: a row of length $l among the rows of length $token"
        }
        lappend vgsList $vgs
        lappend vdsList $vds
        lappend vsbList $vsb
        lappend points $id $gm $gds $gmb $cgg $cdd $css
        incr number
    }

    # grid, vgs fastest, then vds, then vsb
    set total [llength $vgsList]
    set nvgs 1
    while {$nvgs < $total && [lindex $vdsList $nvgs] == [lindex $vdsList 0]
           && [lindex $vsbList $nvgs] == [lindex $vsbList 0]} {incr nvgs}
    set nvds 1
    while {$nvds * $nvgs < $total && [lindex $vsbList [expr {$nvds * $nvgs}]] == [lindex $vsbList 0]} {
        incr nvds
    }
    if {$total % ($nvgs * $nvds) != 0} {
        error "$path: the $total rows of length $token do not fill a grid of $nvgs vgs by $nvds vds points"
    }
    set nvsb [expr {$total / ($nvgs * $nvds)}]
    set vgsGrid [lrange $vgsList 0 $nvgs-1]
    set vdsGrid {}
    for {set j 0} {$j < $nvds} {incr j} {lappend vdsGrid [lindex $vdsList [expr {$j * $nvgs}]]}
    set vsbGrid {}
    for {set k 0} {$k < $nvsb} {incr k} {lappend vsbGrid [lindex $vsbList [expr {$k * $nvgs * $nvds}]]}
    foreach name {vgs vds vsb} {
        regular $path $token $name [set ${name}Grid]
    }
    for {set row 0} {$row < $total} {incr row} {
        set i [expr {$row % $nvgs}]
        set j [expr {($row / $nvgs) % $nvds}]
        set k [expr {$row / ($nvgs * $nvds)}]
        foreach name {vgs vds vsb} index [list $i $j $k] {
            set value [lindex [set ${name}List] $row]
            set expected [lindex [set ${name}Grid] $index]
            if {$value != $expected} {
                error "[line_of $path $start $row]: $name $value where the grid has $expected"
            }
        }
    }

    set blocks($key) [list $vgsGrid $vdsGrid $vsbGrid [binary format d* $points]]
    return $key
}

proc swelt::tables::regular {path token name values} {
    set count [llength $values]
    if {$count < 2} {error "$path: the $name grid of length $token has $count point, at least 2 are needed"}
    set first [lindex $values 0]
    set step [expr {([lindex $values end] - $first) / ($count - 1)}]
    if {$step <= 0} {error "$path: the $name grid of length $token does not rise"}
    for {set index 1} {$index < $count} {incr index} {
        if {abs([lindex $values $index] - ($first + $index * $step)) > 1e-6} {
            error "$path: the $name grid of length $token is not regular\
                ([lindex $values $index] after [lindex $values $index-1], steps of $step expected)"
        }
    }
}

proc swelt::tables::scale {key width} {
    variable header
    if {![string is double -strict $width] || $width <= 0} {error "width '$width' is not a positive number"}
    set path [lindex [split $key ,] 0]
    return [expr {double($width) / [dict get $header($path) width]}]
}

# index of the grid point at or below the value, and the fraction to the next
proc swelt::tables::locate {name grid value} {
    if {![string is double -strict $value]} {error "$name '$value' is not a number"}
    set count [llength $grid]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "$name $value V is outside the table ($first to $last V)"
    }
    set step [expr {($last - $first) / ($count - 1)}]
    set index [expr {int(floor(($value - $first) / $step))}]
    if {$index < 0} {set index 0}
    if {$index > $count - 1} {set index [expr {$count - 1}]}
    while {$index > 0 && [lindex $grid $index] > $value} {incr index -1}
    while {$index < $count - 1 && [lindex $grid $index+1] <= $value} {incr index}
    set low [lindex $grid $index]
    if {$index == $count - 1 || $value <= $low} {return [list $index 0.0]}
    return [list $index [expr {($value - $low) / ([lindex $grid $index+1] - $low)}]]
}

# trilinear, vgs first
# a zero fraction takes the grid point itself, so a lookup on the grid returns the row exactly
proc swelt::tables::interpolate {data nvgs nvds i ti j tj k tk} {
    set sheets {}
    foreach kk [neighbours $k $tk] {
        set lines {}
        foreach jj [neighbours $j $tj] {
            set ends {}
            foreach ii [neighbours $i $ti] {
                binary scan $data @[expr {(($kk * $nvds + $jj) * $nvgs + $ii) * 56}]d7 values
                lappend ends $values
            }
            lappend lines [blend $ends $ti]
        }
        lappend sheets [blend $lines $tj]
    }
    return [blend $sheets $tk]
}

# drain currents along the whole vgs axis, blended over vds and vsb in the order of
# interpolate, so that each equals its lookup; one scan reads a row of the grid
proc swelt::tables::currents {data nvgs nvds j tj k tk} {
    set sheets {}
    foreach kk [neighbours $k $tk] {
        set lines {}
        foreach jj [neighbours $j $tj] {
            binary scan $data @[expr {($kk * $nvds + $jj) * $nvgs * 56}]d[expr {$nvgs * 7}] values
            lappend lines [lmap {id - - - - - -} $values {set id}]
        }
        lappend sheets [blend $lines $tj]
    }
    return [blend $sheets $tk]
}

proc swelt::tables::neighbours {index fraction} {
    if {$fraction == 0} {return [list $index]}
    return [list $index [expr {$index + 1}]]
}

proc swelt::tables::blend {pair fraction} {
    if {$fraction == 0} {return [lindex $pair 0]}
    lassign $pair low high
    lmap a $low b $high {expr {$a + $fraction * ($b - $a)}}
}

# sweep side

# values of a grid axis {first last step}
proc swelt::tables::axis {range} {
    lassign $range first last step
    set count [expr {round(($last - $first) / $step) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.6g [expr {round(($first + $index * $step) * 1e9) / 1e9}]]
    }
    return $values
}

# one .lib section with its includes made absolute
# with ngspice 45 a .lib line of the kit takes 4.3 s a run and the same files included
# one by one take 0.2 s, so the sweep includes the files of its section instead
proc swelt::tables::section {line} {
    if {![regexp {^\.lib\s+(\S+)\s+(\S+)$} $line -> path name]} {error "cannot read model line '$line'"}
    if {![file exists $path]} {error "no model library $path"}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines "^\\.lib\\s+$name\\s*$"]
    if {$start < 0} {error "no section $name in $path"}
    set end [lsearch -start $start -regexp $lines "^\\.endl\\s+$name\\s*$"]
    if {$end < 0} {error "section $name of $path does not end"}
    set result [list "* section $name of $path"]
    foreach entry [lrange $lines $start+1 $end-1] {
        if {[regexp {^\.include\s+(\S+)} $entry -> file]} {
            set file [file join [file dirname $path] [string trim $file \"']]
            if {![file exists $file]} {error "section $name of $path includes $file, which is missing"}
            set entry ".include $file"
        }
        lappend result $entry
    }
    return [join $result \n]
}

# model bins of a device, as {lmin lmax wmin wmax} in um, from the files a section includes
proc swelt::tables::bins {device section} {
    set files [regexp -all -inline -line {^\.include\s+\S+$} $section]
    foreach entry $files {
        set file [lindex $entry 1]
        set channel [open $file]
        set data [read $channel]
        close $channel
        if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__$device\\s" $data where]} continue
        set start [lindex $where 0]
        set end [string first "\n.ends" $data $start]
        if {$end < 0} {error "$file: subcircuit sky130_fd_pr__$device does not end"}
        set body [string range $data $start $end]
        set bins {}
        foreach {all parameters} [regexp -all -inline {\n\.model\s+\S+\s+[np]mos\s*((?:\n\+[^\n]*)*)} $body] {
            set bin {}
            foreach key {lmin lmax wmin wmax} {
                if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $parameters -> value]} {
                    error "$file: a model of sky130_fd_pr__$device has no $key"
                }
                lappend bin [expr {$value * 1e6}]
            }
            lappend bins $bin
        }
        if {[llength $bins] == 0} {error "$file: sky130_fd_pr__$device has no model bins"}
        return $bins
    }
    error "no subcircuit sky130_fd_pr__$device in the kit's models"
}

# lengths a bin covers at the width, and a reason for each one left out
proc swelt::tables::allowed {bins width lengths} {
    set kept {}
    set left {}
    set covering {}
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$width >= $wmin - 1e-6 && $width <= $wmax + 1e-6} {lappend covering $bin}
    }
    if {[llength $covering] == 0} {
        return [list {} [lmap length $lengths {list $length "no model bin holds W = $width um"}]]
    }
    set smallest [tcl::mathfunc::min {*}[lmap bin $covering {lindex $bin 0}]]
    set largest [tcl::mathfunc::max {*}[lmap bin $covering {lindex $bin 1}]]
    foreach length $lengths {
        set inside 0
        foreach bin $covering {
            lassign $bin lmin lmax
            if {$length >= $lmin - 1e-6 && $length <= $lmax + 1e-6} {set inside 1}
        }
        if {$inside} {
            lappend kept $length
        } elseif {$length < $smallest} {
            lappend left [list $length "below the kit's smallest length of [format %.6g $smallest] um at W = $width um"]
        } elseif {$length > $largest} {
            lappend left [list $length "above the kit's largest length of [format %.6g $largest] um at W = $width um"]
        } else {
            lappend left [list $length "in a gap between the kit's model bins at W = $width um"]
        }
    }
    return [list $kept $left]
}

# deck of one run, on the table grid or on a sweep given in the same form
proc swelt::tables::deck {device corner length models {sweep {}}} {
    variable template
    variable grid
    if {$sweep eq ""} {set sweep $grid}
    set reference [reference $device]
    set kit [dict get $reference device]
    set ranges {}
    foreach name {vgs vds} {
        lappend ranges [join [lmap value [dict get $sweep $name] {format %.6g $value}]]
    }
    if {[string index $kit 0] eq "p"} {
        set nodes {@GATE@ {0 g} @DRAIN@ {0 d} @BODY@ {b 0}}
    } else {
        set nodes {@GATE@ {g 0} @DRAIN@ {d 0} @BODY@ {0 b}}
    }
    set channel [open $template]
    set text [read $channel]
    close $channel
    string map [concat $nodes [list @MODELS@ $models @TEMP@ [dict get $corner temp] @DEVICE@ $kit \
        @WIDTH@ [dict get $reference width] @LENGTH@ $length @FULL@ [format %.6g [lindex [dict get $grid vgs] 1]] \
        @VSB@ [axis [dict get $sweep vsb]] @VGS@ [lindex $ranges 0] @VDS@ [lindex $ranges 1]]] $text
}

# table rows of a finished run, with the length in front
# the rows are checked here by count and at the ends of each vsb sheet, and point by point when a table is read
proc swelt::tables::convert {folder device length {sweep {}}} {
    variable grid
    variable columns
    if {$sweep eq ""} {set sweep $grid}

    lassign [read_vectors [file join $folder series.txt]] names rows
    foreach name {rs rd} {
        set value [lindex $rows 0 [lsearch -exact $names $name]]
        if {![string is double -strict $value] || $value < 0} {
            error "$folder: series resistance $name '$value' is not a resistance"
        }
    }

    set path [file join $folder points.txt]
    if {![file exists $path]} {error "no file $path"}
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    set lines [split $text \n]
    set vgsAxis [axis [dict get $sweep vgs]]
    set vdsAxis [axis [dict get $sweep vds]]
    set vsbAxis [axis [dict get $sweep vsb]]
    set sheet [expr {[llength $vgsAxis] * [llength $vdsAxis]}]
    set expected [expr {$sheet * [llength $vsbAxis]}]
    set rows [lsearch -all -inline -not -glob $lines {*v-sweep*}]
    if {[llength $rows] != $expected} {
        error "$folder: the run wrote [llength $rows] points where the grid has $expected"
    }

    # one heading per vsb sheet, then vgs fastest and vds next
    set heading "v-sweep [lrange $columns 2 end]"
    set index 0
    foreach vsb $vsbAxis {
        set line [lindex $lines $index]
        if {[join $line] ne $heading} {error "$path:[expr {$index + 1}]: '$line' where '$heading' is expected"}
        foreach offset [list 1 $sheet] point [list [list [lindex $vgsAxis 0] [lindex $vdsAxis 0] $vsb] \
                [list [lindex $vgsAxis end] [lindex $vdsAxis end] $vsb]] {
            set row [lindex $lines $index+$offset]
            if {[llength $row] != [llength $columns] - 1} {
                error "$path:[expr {$index + $offset + 1}]: [llength $row] columns where [expr {[llength $columns] - 1}] are expected"
            }
            foreach actual [lrange $row 0 2] value $point name {vgs vds vsb} {
                if {![string is double -strict $actual] || abs($actual - $value) > 1e-9} {
                    error "$path:[expr {$index + $offset + 1}]: $name '$actual' where the grid has $value"
                }
            }
        }
        incr index [expr {$sheet + 1}]
    }

    # wrdata pads its columns, the table keeps one space between them
    set text "\n[join $rows \n]\n"
    while {[string first "  " $text] >= 0} {set text [string map {"  " " "} $text]}
    set text [string map [list " \n" "\n"] $text]
    set text [string map [list "\n " "\n"] $text]
    set text [string map [list "\n" "\n$length "] [string range $text 0 end-1]]
    return [string range $text 1 end]
}

# wrdata output as {names rows}, a device parameter named by its name in brackets
proc swelt::tables::read_vectors {path} {
    if {![file exists $path]} {error "no file $path"}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set rows {}
    set number 0
    set pattern {}
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {$pattern ne ""} {
            set values [scan $line $pattern]
            if {[llength $values] == [llength $names] + 2 && [lindex $values end] == [string length $line]} {
                lappend rows [lrange $values 1 end-1]
                continue
            }
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![string is double -strict [lindex $fields 0]]} {
            set heading [lmap field [lrange $fields 1 end] {
                expr {[regexp {\[(\w+)\]$} $field -> parameter] ? $parameter : $field}
            }]
            if {$names ne "" && $heading ne $names} {error "$path:$number: columns change to '$heading'"}
            set names $heading
            set pattern "[string repeat {%g } [llength $fields]]%n"
            continue
        }
        if {$names eq ""} {error "$path:$number: a row before the column names"}
        if {[llength $fields] != [llength $names] + 1} {
            error "$path:$number: [llength $fields] columns where [expr {[llength $names] + 1}] are expected"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {error "$path:$number: '$value' is not a number"}
        }
        error "$path:$number: cannot read '$line'"
    }
    if {[llength $rows] == 0} {error "$path: no rows"}
    return [list $names $rows]
}
