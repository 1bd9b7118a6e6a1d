#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
set cases [file join $tests cases tables]
set scratch [file join $top build tests tables]
file mkdir $scratch
lappend auto_path [file join $top tool lib]
package require swelt::tables
package require swelt::corners
package require swelt::ngspice

proc use {folder} {
    swelt::tables::directory [file join $::cases $folder]
}

# the row of a slice table at a grid point, as written
proc row {corner device length vgs vds vsb} {
    set file [dict get [swelt::tables::reference $device] file]
    set channel [open [file join $::cases slice $corner $file.tbl]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        lassign $line l g d b
        if {$l == $length && $g == $vgs && $d == $vds && $b == $vsb} {return $line}
    }
    error "no row at $length $vgs $vds $vsb in the slice"
}

proc figures {line} {
    lassign [lrange $line 4 end] id gm gds gmb cgg cdd css
    dict create id $id gm $gm gds $gds gmb $gmb cgg $cgg cdd $cdd css $css
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# hand trilinear on the slice's coarse grid (vgs 0.198, vds 0.495, vsb 0.99), at the reference width
proc trilinear {corner device length vgs vds vsb} {
    set result [dict create id 0.0 gm 0.0 gds 0.0 gmb 0.0 cgg 0.0 cdd 0.0 css 0.0]
    set low [list [expr {floor($vgs / 0.198) * 0.198}] [expr {floor($vds / 0.495) * 0.495}] \
        [expr {floor($vsb / 0.99) * 0.99}]]
    set fractions [list [expr {($vgs - [lindex $low 0]) / 0.198}] [expr {($vds - [lindex $low 1]) / 0.495}] \
        [expr {($vsb - [lindex $low 2]) / 0.99}]]
    lassign $fractions a b c
    foreach di {0 1} {
        foreach dj {0 1} {
            foreach dk {0 1} {
                set weight [expr {($di ? $a : 1 - $a) * ($dj ? $b : 1 - $b) * ($dk ? $c : 1 - $c)}]
                set line [row $corner $device $length \
                    [format %.3f [expr {[lindex $low 0] + $di * 0.198}]] \
                    [format %.3f [expr {[lindex $low 1] + $dj * 0.495}]] \
                    [format %.2f [expr {[lindex $low 2] + $dk * 0.99}]]]
                dict for {figure value} [figures $line] {
                    dict set result $figure [expr {[dict get $result $figure] + $weight * $value}]
                }
            }
        }
    }
    return $result
}

test directory-default {the table folder is build/tables under the repository root until set} -body {
    swelt::tables::directory
} -result [file join $top build tables]

test directory-set {the table folder can be set and read back} -body {
    use slice
} -result [file join $cases slice]

test corners {the corners are the folders that hold tables} -body {
    use slice
    swelt::tables::corners
} -result {ss_cold tt}

test lengths {the lengths of a table} -body {
    use slice
    swelt::tables::lengths ss_cold pfet_01v8_lvt
} -result {0.35 1}

test lengths-variant {the lengths of the 200 um table} -body {
    use slice
    swelt::tables::lengths tt pfet_01v8/200
} -result 0.22

foreach {name corner device length width vgs vds vsb} {
    nfet tt nfet_01v8 1 5 0.594 1.485 0.99
    pfet ss_cold pfet_01v8_lvt 0.35 5 1.188 0.495 0
    first tt nfet_01v8 0.15 5 0 0 0
    last ss_cold nfet_01v8 1 5 1.98 1.98 0.99
    w200 tt pfet_01v8/200 0.22 200 0.792 1.485 0.99
} {
    test grid-point-$name "a lookup at a grid point returns the row ($name)" -body {
        use slice
        set found [swelt::tables::lookup $corner $device $length $width $vgs $vds $vsb]
        set expected [figures [row $corner $device $length $vgs $vds $vsb]]
        lmap figure {id gm gds gmb cgg cdd css} {
            expr {[dict get $found $figure] == [dict get $expected $figure]}
        }
    } -result {1 1 1 1 1 1 1}
}

foreach {name corner device length width vgs vds vsb} {
    nfet tt nfet_01v8 0.15 5 0.7 0.6 0.4
    pfet ss_cold pfet_01v8_lvt 1 5 1.3 1.7 0.5
    w200 tt pfet_01v8/200 0.22 200 1.07 1.2 0.3
} {
    test trilinear-$name "a lookup between grid points is the trilinear mean of the eight rows ($name)" -body {
        use slice
        set found [swelt::tables::lookup $corner $device $length $width $vgs $vds $vsb]
        set expected [trilinear $corner $device $length $vgs $vds $vsb]
        lmap figure {id gm gds gmb cgg cdd css} {
            within [dict get $found $figure] [dict get $expected $figure] 1e-12
        }
    } -result {1 1 1 1 1 1 1}
}

test width-scaling {every figure scales with the width} -body {
    use slice
    set narrow [swelt::tables::lookup tt nfet_01v8 0.15 5 0.7 0.6 0.4]
    set wide [swelt::tables::lookup tt nfet_01v8 0.15 12.5 0.7 0.6 0.4]
    lmap figure {id gm gds gmb cgg cdd css} {
        within [dict get $wide $figure] [expr {2.5 * [dict get $narrow $figure]}] 1e-12
    }
} -result {1 1 1 1 1 1 1}

test width-scaling-w200 {every figure of the 200 um table scales from 200 um, 168 fingers here} -body {
    use slice
    set finger [swelt::tables::lookup tt pfet_01v8/200 0.22 200 1.07 1.2 0.3]
    set pass [swelt::tables::lookup tt pfet_01v8/200 0.22 33600 1.07 1.2 0.3]
    lmap figure {id gm gds gmb cgg cdd css} {
        within [dict get $pass $figure] [expr {168 * [dict get $finger $figure]}] 1e-12
    }
} -result {1 1 1 1 1 1 1}

test plain-device {plain pfet_01v8 is the 5 um table, scaled from 5 um} -body {
    use slice
    set plain [swelt::tables::lookup tt pfet_01v8 0.22 200 0.792 1.485 0.99]
    set wide [swelt::tables::lookup tt pfet_01v8/200 0.22 200 0.792 1.485 0.99]
    set row [figures [row tt pfet_01v8 0.22 0.792 1.485 0.99]]
    list {*}[lmap figure {id gm gds gmb cgg cdd css} {
        within [dict get $plain $figure] [expr {40 * [dict get $row $figure]}] 1e-12
    }] [expr {[dict get $plain id] != [dict get $wide id]}]
} -result {1 1 1 1 1 1 1 1}

foreach {name corner device length width vgs vds vsb} {
    nfet tt nfet_01v8 0.15 7 0.7 0.6 0.4
    pfet ss_cold pfet_01v8_lvt 1 20 1.3 1.7 0.5
    w200 tt pfet_01v8/200 0.22 33600 1.07 1.2 0
} {
    test vgs-at-$name "vgs_at returns the vgs whose lookup gives the current ($name)" -body {
        use slice
        set id [dict get [swelt::tables::lookup $corner $device $length $width $vgs $vds $vsb] id]
        expr {abs([swelt::tables::vgs_at $corner $device $length $width $id $vds $vsb] - $vgs) < 1e-9}
    } -result 1
}

test currents-row {the currents that vgs_at scans equal the lookup at every vgs of the grid, off the vds and vsb grid} -body {
    use slice
    set key [swelt::tables::block ss_cold pfet_01v8_lvt 1]
    lassign $swelt::tables::blocks($key) vgs_grid vds_grid vsb_grid data
    set differ 0
    foreach {vds vsb} {1.7 0.5 0.6 0 0.055 0.099 1.234 0.777} {
        lassign [swelt::tables::locate vds $vds_grid $vds] j tj
        lassign [swelt::tables::locate vsb $vsb_grid $vsb] k tk
        set row [swelt::tables::currents $data [llength $vgs_grid] [llength $vds_grid] $j $tj $k $tk]
        foreach vgs $vgs_grid current $row {
            if {$current != [dict get [swelt::tables::lookup ss_cold pfet_01v8_lvt 1 5 $vgs $vds $vsb] id]} {incr differ}
        }
    }
    list [expr {[llength $row] == [llength $vgs_grid]}] $differ
} -result {1 0}

test vgs-at-above {a current above the table at that vds and vsb fails} -body {
    use slice
    set greatest [dict get [swelt::tables::lookup tt nfet_01v8 0.15 5 1.98 0.6 0.4] id]
    swelt::tables::vgs_at tt nfet_01v8 0.15 5 [expr {$greatest * 1.001}] 0.6 0.4
} -returnCodes error -match glob -result {id * A is outside the table's range of * at vds 0.6 V and vsb 0.4 V*}

test vgs-at-below {a current below the table at that vds and vsb fails} -body {
    use slice
    swelt::tables::vgs_at tt nfet_01v8 0.15 5 -1e-3 0.6 0.4
} -returnCodes error -match glob -result {id -1e-3 A is outside the table's range*}

foreach {name value last} {vgs -0.001 1.98 vgs 1.981 1.98 vds -0.001 1.98 vds 1.981 1.98 vsb -0.001 0.99 vsb 0.991 0.99} {
    test outside-$name-$value "a $name of $value V, just outside the grid, fails" -body {
        use slice
        set point [dict create vgs 0.7 vds 0.6 vsb 0.4]
        dict set point $name $value
        swelt::tables::lookup tt nfet_01v8 0.15 5 {*}[dict values $point]
    } -returnCodes error -match glob -result "$name $value V is outside the table (0* to $last V)"
}

test inside-vsb-last {a vsb of 0.99 V, the last grid point, is inside} -body {
    use slice
    expr {[dict get [swelt::tables::lookup tt nfet_01v8 0.15 5 0.7 0.6 0.99] id] > 0}
} -result 1

test length-within {a length 0.9 nm from a table length is that length} -body {
    use slice
    expr {[swelt::tables::lookup tt nfet_01v8 0.1509 5 0.7 0.6 0.4]
        eq [swelt::tables::lookup tt nfet_01v8 0.15 5 0.7 0.6 0.4]}
} -result 1

test length-past {a length 1.1 nm from a table length fails} -body {
    use slice
    swelt::tables::lookup tt nfet_01v8 0.1511 5 0.7 0.6 0.4
} -returnCodes error -result {length 0.1511 um is not in the table of nfet_01v8 at tt (lengths there: 0.15, 1 um)}

test length-missing {a length that is not in the table fails and names the lengths there} -body {
    use slice
    swelt::tables::lookup tt pfet_01v8_lvt 0.5 5 0.7 0.6 0.4
} -returnCodes error -result {length 0.5 um is not in the table of pfet_01v8_lvt at tt (lengths there: 0.35, 1 um)}

test length-missing-w200 {a length that is not in the 200 um table fails and names the lengths there} -body {
    use slice
    swelt::tables::lookup tt pfet_01v8/200 0.15 200 0.7 0.6 0.4
} -returnCodes error -result {length 0.15 um is not in the table of pfet_01v8/200 at tt (lengths there: 0.22 um)}

test missing-table {a corner folder without the device's table fails} -body {
    use missing_table
    swelt::tables::lookup tt pfet_01v8_lvt 0.35 5 0.7 0.6 0.4
} -returnCodes error \
    -result "no table for pfet_01v8_lvt at corner tt in [file join $cases missing_table], run tool/swelt tables"

test missing-corner {a corner without a folder fails} -body {
    use missing_corner
    swelt::tables::lookup ss_cold nfet_01v8 0.15 5 0.7 0.6 0.4
} -returnCodes error \
    -result "no folder for corner ss_cold in [file join $cases missing_corner], run tool/swelt tables"

test garbled-number {a number that cannot be read fails with its file and line} -body {
    use garbled
    swelt::tables::lookup tt nfet_01v8 0.15 5 0.7 0.6 0.4
} -returnCodes error -match glob -result "[file join $cases garbled tt nfet_01v8.tbl]:34: '*q-03' is not a number"

test short-line {a line with a column missing fails with its file and line} -body {
    use short
    swelt::tables::lookup tt nfet_01v8 0.15 5 0.7 0.6 0.4
} -returnCodes error -result "[file join $cases short tt nfet_01v8.tbl]:44: 10 columns where 11 are expected"

test irregular-grid {a grid with one vgs moved fails} -body {
    use irregular
    swelt::tables::lookup tt nfet_01v8 0.15 5 0.7 0.6 0.4
} -returnCodes error -match glob -result "[file join $cases irregular tt nfet_01v8.tbl]: the vgs grid of length 0.15 is not regular*"

test unknown-device {a device the tables do not know fails} -body {
    use slice
    swelt::tables::lookup tt nokit_nfet 0.15 5 0.7 0.6 0.4
} -returnCodes error -match glob -result {unknown device nokit_nfet (known: *)}

test table-name-variant {a device at the width of a variant reads that variant} -body {
    list [swelt::tables::table_name nfet_01v8_lvt 0.7] [swelt::tables::table_name nfet_01v8_lvt 0.70] \
        [swelt::tables::table_name pfet_01v8 200]
} -result {nfet_01v8_lvt/0.7 nfet_01v8_lvt/0.7 pfet_01v8/200}

test table-name-other {a device at any other width, or another device at that width, reads the 5 um table} -body {
    list [swelt::tables::table_name nfet_01v8_lvt 0.8] [swelt::tables::table_name nfet_01v8_lvt 1.4] \
        [swelt::tables::table_name nfet_01v8 0.7]
} -result {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8}

test unknown-variant {a reference width with no table fails and names the variants} -body {
    use slice
    swelt::tables::lookup tt pfet_01v8/7 0.22 7 0.7 0.6 0.4
} -returnCodes error -result {unknown variant pfet_01v8/7 (variants: pfet_01v8/200, nfet_01v8_lvt/0.7)}

test missing-variant {a corner folder without the 200 um table fails} -body {
    use slice
    swelt::tables::lookup ss_cold pfet_01v8/200 0.22 200 0.7 0.6 0.4
} -returnCodes error \
    -result "no table for pfet_01v8/200 at corner ss_cold in [file join $cases slice], run tool/swelt tables"

test wrong-width {a 200 um table whose header gives another width fails} -body {
    use wrong_width
    swelt::tables::lookup tt pfet_01v8/200 0.22 200 0.7 0.6 0.4
} -returnCodes error -result "[file join $cases wrong_width tt pfet_01v8_w200.tbl]: header gives a width of 5 um\
    where pfet_01v8/200 has a reference width of 200 um"

test no-width {a width that is not a positive number fails} -body {
    use slice
    swelt::tables::lookup tt nfet_01v8 0.15 0 0.7 0.6 0.4
} -returnCodes error -result {width '0' is not a positive number}

# kit lengths
foreach {order bins} {
    rising {{0.35 0.5 1 7} {0.5 1 1 7}}
    falling {{0.5 1 1 7} {0.35 0.5 1 7}}
} {
    test allowed-$order "the smallest and largest lengths over two bins, $order" -body {
        swelt::tables::allowed $bins 5 {0.25 0.35 0.7 1 2}
    } -result {{0.35 0.7 1} {{0.25 {below the kit's smallest length of 0.35 um at W = 5 um}} {2 {above the kit's largest length of 1 um at W = 5 um}}}}
}

test allowed-width {a bin that does not hold the width does not count} -body {
    swelt::tables::allowed {{0.15 0.35 5.001 7} {0.35 1 1 5}} 5 {0.15 0.5}
} -result {0.5 {{0.15 {below the kit's smallest length of 0.35 um at W = 5 um}}}}

test kit-pfet-lvt {the kit leaves pfet_01v8_lvt below 0.35 um out at 5 um} -body {
    set bins [swelt::tables::bins pfet_01v8_lvt [swelt::tables::section [swelt::ngspice::lib tt]]]
    lassign [swelt::tables::allowed $bins 5 $swelt::tables::lengths] kept left
    list $kept [lmap entry $left {lindex $entry 0}]
} -result {{0.35 0.5 1 2 4 20} {0.15 0.18 0.2 0.22 0.25}}

test kit-nfet {the kit allows every length of nfet_01v8 at 5 um} -body {
    set bins [swelt::tables::bins nfet_01v8 [swelt::tables::section [swelt::ngspice::lib tt]]]
    lindex [swelt::tables::allowed $bins 5 $swelt::tables::lengths] 0
} -result $swelt::tables::lengths

test kit-pfet-w200 {the kit allows every length of the 200 um table at 200 um} -body {
    lassign [swelt::tables::reference pfet_01v8/200] - device - width - lengths
    set bins [swelt::tables::bins $device [swelt::tables::section [swelt::ngspice::lib tt]]]
    swelt::tables::allowed $bins $width $lengths
} -result {{0.15 0.18 0.2 0.22 0.25} {}}

test deck-variant {the deck of the 200 um table draws the kit device at 200 um} -body {
    set text [swelt::tables::deck pfet_01v8/200 {temp 27} 0.22 {}]
    lsearch -inline -all [split $text \n] xm1*
} -result {{xm1 d g 0 b sky130_fd_pr__pfet_01v8 w=200 l=0.22 nf=1}}

test kit-unknown {a device that is not in the kit fails} -body {
    swelt::tables::bins nokit_nfet [swelt::tables::section [swelt::ngspice::lib tt]]
} -returnCodes error -result {no subcircuit sky130_fd_pr__nokit_nfet in the kit's models}

# the command's own checks, before any run
foreach {name arguments message} {
    corner {-corners nocorner} {*unknown corner nocorner (the specification has tt, ss_cold, ss_hot, ff_hot, ff_cold)*}
    device {-devices nokit_nfet} {*unknown device nokit_nfet*}
    variant {-devices pfet_01v8/7} {*unknown variant pfet_01v8/7 (variants: pfet_01v8/200, nfet_01v8_lvt/0.7)*}
    option {-nokit tt} {*unknown option -nokit*}
    odd {-corners} {*usage: swelt tables*}
} {
    test command-$name "tool/swelt tables refuses $arguments" -body {
        exec tclsh [file join $top tool swelt] tables {*}$arguments
    } -returnCodes error -match glob -result $message
}

# the command with a stand-in for ngspice first on PATH
proc fake_sweep {name script {device pfet_01v8_lvt}} {
    global top scratch
    set bin [file join $scratch $name bin]
    file mkdir $bin
    set channel [open [file join $bin ngspice] w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    exec env PATH=$bin:$::env(PATH) tclsh [file join $top tool swelt] tables -corners tt \
        -devices $device -out [file join $scratch $name out]
}

test command-run-fails {a run that fails fails the command and writes no table} -body {
    catch {fake_sweep fake_fail {exit 1}} message
    list [string match {*no tables written: 6 of 6 runs failed: ngspice failed on tt_pfet_01v8_lvt_l*} $message] \
        [file exists [file join $scratch fake_fail out tt pfet_01v8_lvt.tbl]]
} -result {1 0}

test command-run-fails-w200 {a failed run of the 200 um table names its runs and writes no table} -body {
    catch {fake_sweep fake_fail_w200 {exit 1} pfet_01v8/200} message
    list [string match {*no tables written: 5 of 5 runs failed: ngspice failed on tt_pfet_01v8_w200_l*} $message] \
        [file exists [file join $scratch fake_fail_w200 out tt pfet_01v8_w200.tbl]]
} -result {1 0}

test command-short-run {a run that writes fewer points than the grid fails the command} -body {
    fake_sweep fake_short {printf ' g rs rd\n-1.98 10 10\n' > series.txt
printf ' v-sweep vds vsb id gm gds gmb cgg cdd css\n 0 0 0 0 0 0 0 0 0 0\n' > points.txt}
} -returnCodes error -match glob -result {*no tables written: *the run wrote 1 points where the grid has 37037*}

# one grid point of the slice again through the sweep deck, with the kit's own .lib line
set point {vgs {0.99 0.99 0.022} vds {0.99 0.99 0.055} vsb {0.99 0.99 0.099}}
proc point_run {} {
    global top scratch point
    set folder [file join $scratch deck_point]
    if {![file exists [file join $folder series.txt]]} {
        file delete -force $folder
        set corner [dict get [swelt::corners::read [file join $top signoff ldo.limits.toml]] ss_cold]
        swelt::ngspice::run $folder point \
            [swelt::tables::deck pfet_01v8_lvt $corner 0.35 [swelt::ngspice::lib ss] $point]
    }
    return $folder
}
file delete -force [file join $scratch deck_point]

test deck-point {the sweep deck at one grid point gives the slice's id and gm} -body {
    set line [swelt::tables::convert [point_run] pfet_01v8_lvt 0.35 $point]
    set expected [row ss_cold pfet_01v8_lvt 0.35 0.99 0.99 0.99]
    list [lrange $line 0 3] [within [lindex $line 4] [lindex $expected 4] 1e-4] \
        [within [lindex $line 5] [lindex $expected 5] 1e-4]
} -result {{0.35 9.90000000e-01 9.90000000e-01 9.90000000e-01} 1 1}

test deck-point-w200 {the 200 um sweep deck at one grid point gives the slice's id and gm} -body {
    set folder [file join $scratch deck_point_w200]
    file delete -force $folder
    set corner [dict get [swelt::corners::read [file join $top signoff ldo.limits.toml]] tt]
    swelt::ngspice::run $folder point [swelt::tables::deck pfet_01v8/200 $corner 0.22 [swelt::ngspice::lib tt] $point]
    set line [swelt::tables::convert $folder pfet_01v8/200 0.22 $point]
    set expected [row tt pfet_01v8/200 0.22 0.99 0.99 0.99]
    list [within [lindex $line 4] [lindex $expected 4] 1e-4] [within [lindex $line 5] [lindex $expected 5] 1e-4]
} -result {1 1}

test deck-short-run {a run with fewer points than its grid fails} -body {
    swelt::tables::convert [point_run] pfet_01v8_lvt 0.35 {vgs {0.99 1.012 0.022} vds {0.99 0.99 0.055} vsb {0.99 0.99 0.099}}
} -returnCodes error -match glob -result {*the run wrote 1 points where the grid has 2}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
