package require swelt::corners
package require swelt::equations
package require swelt::model

namespace eval headroom {
    variable usage "usage: swelt headroom ?-tables DIR? ?-limits PATH? ?-shift VOLTS?"

    # figures of the headroom report, from ngspice probes of 200 um fingers and of exact widths
    variable report {
        vsg {
            20/0.35 {ss_cold 0.462 ss_hot 0.153 tt 0.234 ff_hot 0.026}
            50/0.35 {ss_cold 0.423 ss_hot 0.108 tt 0.193 ff_hot 0.012}
            100/0.35 {ss_cold 0.397 ss_hot 0.078 tt 0.164 ff_hot 0.006}
            50/0.5 {ss_cold 0.522 ss_hot 0.189 tt 0.292 ff_hot 0.044}
        }
        pass {
            0.18 {drive 1.665e-6 wake 2.068e-6 width 11320 leakage 1.088e-9 leakage_at_width 12.3e-6}
            0.2 {drive 0.889e-6 wake 1.042e-6 width 22460 leakage 0.115e-9 leakage_at_width 2.58e-6}
            0.22 {drive 0.629e-6 wake 0.732e-6 width 31950 leakage 0.031e-9 leakage_at_width 1.00e-6}
            0.25 {drive 0.435e-6 wake 0.529e-6 width 44270 leakage 0.009e-9 leakage_at_width 0.41e-6}
        }
        drawn {drive 21.1e-3 wake 24.6e-3 leakage 1.05e-6}
    }

    variable follower_device pfet_01v8_lvt
    variable follower_current 1e-6
    variable pass_device pfet_01v8/200
    variable drawn_length 0.22
    variable drawn_width 33600
}

# |VGS| of a device with its gate on its drain at a current, by bisection along VDS = VGS
proc headroom::diode_vsg {corner device length width current} {
    set low 0.0
    set high 1.5
    set top [dict get [swelt::tables::lookup $corner $device $length $width $high $high 0] id]
    if {$top < $current} {
        error "$device $width/$length at $corner carries less than $current A at VSG = $high V"
    }
    set diode [list apply {{corner device length width vsg} {
        dict get [swelt::tables::lookup $corner $device $length $width $vsg $vsg 0] id
    }} $corner $device $length $width]
    return [swelt::model::bisect $diode $current $low $high 50]
}

proc headroom::number {value} {
    if {abs($value) >= 1e4} {return [format %.0f $value]}
    return [format %.4g $value]
}

proc headroom::heading {} {
    puts [format "  %-26s %14s %14s %7s" "" tables report ratio]
}

# one figure against the report, in the report's unit
proc headroom::compare {label value reference unit scale} {
    set ratio -
    if {$reference != 0} {set ratio [format %.3f [expr {$value / $reference}]]}
    puts [format "  %-26s %14s %14s %7s" $label "[number [expr {$value * $scale}]] $unit" \
        "[number [expr {$reference * $scale}]] $unit" $ratio]
}

proc headroom::verdict_line {label result unit scale} {
    set sense [expr {[dict get $result sense] eq "min" ? "at least" : "at most"}]
    puts [format "  %-26s %14s   %-8s %10s   %s" $label \
        "[number [expr {[dict get $result figure] * $scale}]] $unit" $sense \
        "[number [expr {[dict get $result limit] * $scale}]] $unit" [dict get $result verdict]]
}

# options; the default shift is the drawn buffer's 1 uA through about 430 kOhm
set options [dict create \
    -tables [file join $root build tables] \
    -limits [file join $root signoff ldo.limits.toml] \
    -shift 0.43]
if {[llength $argv] % 2} {error $headroom::usage}
foreach {option value} $argv {
    if {![dict exists $options $option]} {error "unknown option '$option', $headroom::usage"}
    dict set options $option $value
}

# corners and tables
set corners [swelt::corners::read [dict get $options -limits]]
foreach corner {ss_cold ss_hot tt ff_hot} {
    if {![dict exists $corners $corner]} {
        error "corner $corner is not in [dict get $options -limits]"
    }
}
set folder [dict get $options -tables]
if {![file isdirectory $folder]} {error "no table folder $folder, run tool/swelt tables"}
package require swelt::tables
swelt::tables::directory $folder

set conditions $swelt::equations::conditions
set vin_low [dict get $corners [dict get $conditions drive corner] vdd]
set vin_high [dict get $corners [dict get $conditions leakage corner] vdd]

# first buffer: follower VSG
puts "VSG of $headroom::follower_device at 1 uA with its gate on its drain"
headroom::heading
set follower_shift {}
dict for {size columns} [dict get $headroom::report vsg] {
    lassign [split $size /] width length
    dict for {corner reference} $columns {
        set vsg [headroom::diode_vsg $corner $headroom::follower_device $length $width \
            $headroom::follower_current]
        dict set follower_shift $size $corner $vsg
        headroom::compare "$size $corner" $vsg $reference V 1
    }
}

# pass device per um of width
set drive_bias [dict get $conditions drive]
set wake_bias [dict get $conditions wake]
set leakage_bias [dict get $conditions leakage]
set drive_vsg [expr {$vin_low - [dict get $drive_bias vg]}]
set wake_vsg [expr {$vin_low - [dict get $wake_bias vg]}]
puts ""
puts "$headroom::pass_device per um of width"
puts "  drive and wake at ss_cold, VIN $vin_low V, VG [dict get $drive_bias vg] V,\
    VSD [dict get $drive_bias vsd] V and [dict get $wake_bias vsd] V"
puts "  leakage at ff_hot, VSG [dict get $leakage_bias vsg] V, VSD [dict get $leakage_bias vsd] V"
headroom::heading
set per_um {}
dict for {length reference} [dict get $headroom::report pass] {
    set drive [dict get [swelt::tables::lookup [dict get $drive_bias corner] \
        $headroom::pass_device $length 1 $drive_vsg [dict get $drive_bias vsd] 0] id]
    set wake [dict get [swelt::tables::lookup [dict get $wake_bias corner] \
        $headroom::pass_device $length 1 $wake_vsg [dict get $wake_bias vsd] 0] id]
    set leakage [dict get [swelt::tables::lookup [dict get $leakage_bias corner] \
        $headroom::pass_device $length 1 \
        [dict get $leakage_bias vsg] [dict get $leakage_bias vsd] 0] id]
    dict set per_um $length [list drive $drive wake $wake leakage $leakage]
    set width [swelt::equations::pass_width $drive $wake]
    headroom::compare "L $length drive" $drive [dict get $reference drive] uA/um 1e6
    headroom::compare "L $length wake" $wake [dict get $reference wake] uA/um 1e6
    headroom::compare "L $length width" $width [dict get $reference width] um 1
    headroom::compare "L $length leakage" $leakage [dict get $reference leakage] nA/um 1e9
    headroom::compare "L $length leakage at width" [expr {$leakage * $width}] \
        [dict get $reference leakage_at_width] uA 1e6
}

# first buffer: headroom stack of each follower, for comparison only
puts ""
puts "headroom stack of the follower (shift = VSG at ss_cold and ff_hot), not the drawn buffer"
dict for {size shifts} $follower_shift {
    set low [swelt::equations::vg_min [dict get $shifts ss_cold]]
    set high [swelt::equations::vg_max [dict get $shifts ff_hot] $vin_high]
    headroom::verdict_line "$size vg_min" $low V 1
    headroom::verdict_line "$size vg_max" $high V 1
}

# drawn buffer and pass device
set shift [dict get $options -shift]
set results [dict create \
    vg_min [swelt::equations::vg_min $shift] \
    vg_max [swelt::equations::vg_max $shift $vin_high]]
puts ""
puts "headroom stack of the level-shifted buffer (shift $shift V)"
headroom::verdict_line "vg_min at ss_cold" [dict get $results vg_min] V 1
headroom::verdict_line "vg_max at ff_hot" [dict get $results vg_max] V 1

set drawn [dict get $per_um $headroom::drawn_length]
dict set results drive [swelt::equations::pass_drive [dict get $drawn drive] $headroom::drawn_width]
dict set results wake [swelt::equations::pass_wake [dict get $drawn wake] $headroom::drawn_width]
dict set results leakage [swelt::equations::pass_leakage [dict get $drawn leakage] $headroom::drawn_width]
puts ""
puts "drawn pass device, L $headroom::drawn_length um, W $headroom::drawn_width um"
headroom::verdict_line drive [dict get $results drive] mA 1e3
headroom::verdict_line wake [dict get $results wake] mA 1e3
headroom::verdict_line leakage [dict get $results leakage] uA 1e6
headroom::heading
headroom::compare drive [dict get $results drive figure] [dict get $headroom::report drawn drive] mA 1e3
headroom::compare wake [dict get $results wake figure] [dict get $headroom::report drawn wake] mA 1e3
headroom::compare leakage [dict get $results leakage figure] \
    [dict get $headroom::report drawn leakage] uA 1e6

# verdict
set failed {}
dict for {name result} $results {
    if {[dict get $result verdict] ne "pass"} {lappend failed $name}
}
if {[llength $failed] > 0} {
    error "[llength $failed] of [dict size $results] conditions fail: [join $failed {, }]"
}
puts ""
puts "headroom: all [dict size $results] conditions pass"
