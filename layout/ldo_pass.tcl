# fingers from the sizing, in four devices side by side
set pass {}
source spec/ldo_pass.tcl
set devices 4
set finger_width [dict get $pass finger_width]
set length [dict get $pass length]
if {[dict get $pass fingers] % $devices != 0} {error "[dict get $pass fingers] fingers do not divide into $devices devices"}
set fingers [expr {[dict get $pass fingers] / $devices}]
set stripes 20
set half_strap 0.13
set clearance 0.3

set top ldo_pass
source layout/lib.tcl

# finger device
# min_allc 0 keeps a gate contact at both ends of every finger. At this
# length the generator would alternate them, since neighbouring contact
# heads sit closer than poly spacing; the gate bars below merge them instead.
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    [dict create w $finger_width l $length nf $fingers min_allc 0]]
set parameters [sky130::sky130_fd_pr__pfet_01v8_check $parameters]
load ldo_pass_pfet
sky130::sky130_fd_pr__pfet_01v8_draw $parameters

# guard ring centre lines
set ring_box [property FIXED_BBOX]
set ring_x [expr {[lindex $ring_box 2] * [cif scale out]}]
set ring_y [expr {[lindex $ring_box 3] * [cif scale out]}]

set rules $sky130::ruleset
set pitch [expr {$length + 2 * [dict get $rules gate_to_diffcont]}]
set half_width [expr {$finger_width / 2.0}]
# the pfet generator centres its gate contacts 0.32 um beyond the diffusion
set gate_y [expr {$half_width + 0.32}]
set head [expr {[dict get $rules contact_size] / 2.0 + [dict get $rules poly_surround]}]
set reach [expr {($fingers - 1) / 2.0 * $pitch + $head}]

# placement
load ldo_pass
set centres {}
for {set i 0} {$i < $devices} {incr i} {
    set x [expr {(2 * $i - $devices + 1) * $ring_x}]
    lappend centres $x
    box values 0 0 0 0
    getcell ldo_pass_pfet child 0 0 parent [format %.3fum $x] 0um
}
set array_x [expr {$devices * $ring_x}]

# outline
set spine_in [expr {$array_x + $half_strap + $clearance}]
set spine_out [expr {$spine_in + 1.0}]
set bar_out [expr {$ring_y + 0.5}]
set tap_x [expr {$spine_out + $clearance + 0.15}]
set tap_y [expr {$bar_out + $clearance + 0.15}]
set edge_y [expr {$tap_y + 0.15}]
set stripe_x [expr {$array_x + $half_strap + 0.21}]

# gate bars and spines
foreach x $centres {
    mirrored poly [expr {$x - $reach}] [expr {$gate_y - $head}] [expr {$x + $reach}] [expr {$gate_y + $head}]
    mirrored li [expr {$x - $reach}] [expr {$gate_y - 0.085}] [expr {$x + $reach}] [expr {$gate_y + 0.085}]
}
mirrored m1 [expr {-$spine_out}] [expr {$gate_y - 0.115}] $spine_out $bar_out
rect m1 [expr {-$spine_out}] [expr {-$bar_out}] [expr {-$spine_in}] $bar_out
rect m1 $spine_in [expr {-$bar_out}] $spine_out $bar_out

# source and drain columns
set vin_columns {}
set vout_columns {}
foreach x $centres {
    for {set j 0} {$j <= $fingers} {incr j} {
        set column [expr {$x + ($j - $fingers / 2.0) * $pitch}]
        rect m1 [expr {$column - $half_strap}] [expr {-$half_width}] [expr {$column + $half_strap}] $half_width
        if {$j % 2} {
            lappend vin_columns $column
        } else {
            lappend vout_columns $column
        }
    }
}

# n-tap ring ties
for {set i 0} {$i <= $devices} {incr i} {
    set column [expr {(2 * $i - $devices) * $ring_x}]
    rect mcon [expr {$column - 0.085}] [expr {-$half_width + 0.2}] [expr {$column + 0.085}] [expr {$half_width - 0.2}]
    rect m1 [expr {$column - $half_strap}] [expr {-$half_width + 0.1}] [expr {$column + $half_strap}] [expr {$half_width - 0.1}]
    lappend vin_columns $column
}

# met2 stripes
set stripe_pitch [expr {$finger_width / double($stripes)}]
for {set k 0} {$k < $stripes} {incr k} {
    set bottom [expr {-$half_width + $k * $stripe_pitch + 0.25}]
    set top [expr {$bottom + $stripe_pitch - 0.5}]
    rect m2 [expr {-$stripe_x}] $bottom $stripe_x $top
    if {$k % 2} {
        set columns $vout_columns
        set bus_left 0.6
        set bus_right $stripe_x
    } else {
        set columns $vin_columns
        set bus_left [expr {-$stripe_x}]
        set bus_right -0.6
    }
    foreach column $columns {
        rect via1 [expr {$column - $half_strap}] [expr {$bottom + 0.1}] [expr {$column + $half_strap}] [expr {$top - 0.1}]
    }
    rect via2 [expr {$bus_left + 0.2}] [expr {$bottom + 0.2}] [expr {$bus_right - 0.2}] [expr {$top - 0.2}]
}

# met3 buses
rect m3 [expr {-$stripe_x}] [expr {-$edge_y}] -0.6 $edge_y
rect m3 0.6 [expr {-$edge_y}] $stripe_x $edge_y

# p-tap guard ring
box values [format %.3fum [expr {-$tap_x}]] [format %.3fum [expr {-$tap_y}]] \
    [format %.3fum $tap_x] [format %.3fum $tap_y]
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list -$tap_x -$tap_y $tap_x -$tap_y -$tap_x $tap_y $tap_x $tap_y \
        -$tap_x -$tap_y -$tap_x $tap_y $tap_x -$tap_y $tap_x $tap_y] {
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# ports
rect m1 [expr {-$spine_out}] -0.5 [expr {-$spine_in}] 0.5
label G c m1
rect m3 [expr {-$stripe_x / 2 - 0.5}] -0.5 [expr {-$stripe_x / 2 + 0.5}] 0.5
label VIN c m3
rect m3 [expr {$stripe_x / 2 - 0.5}] -0.5 [expr {$stripe_x / 2 + 0.5}] 0.5
label VOUT c m3
rect m1 [expr {-$tap_x - 0.15}] -0.5 [expr {-$tap_x + 0.15}] 0.5
label VSS c m1

file mkdir build/gds
gds write build/gds/ldo_pass.gds
quit -noprompt
