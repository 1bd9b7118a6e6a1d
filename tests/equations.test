#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
set scratch [file join $top build tests]
file mkdir $scratch
lappend auto_path [file join $top tool lib]
package require swelt::equations
namespace import swelt::equations::*

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# the tool as a child process, returning {status output}
proc swelt {args} {
    global top
    set status [catch {exec tclsh [file join $top tool swelt] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "tool/swelt did not run: $output"
    }
    return [list $status $output]
}

# equations (1) to (3)
test r-out {R_OUT at 5 mA} -body {
    # 1 / (1/12k + 1/200k + 1/240) = 1 / (83.33u + 5u + 4166.67u) = 235.018 Ohm
    close_to [r_out 12e3 100e3 100e3 240] 235.01762632 1e-8
} -result 1

test r-out-no-load {R_OUT with the load open} -body {
    # 1 / (1/1M + 1/200k) = 1 / 6u = 166.667 kOhm
    close_to [r_out 1e6 100e3 100e3 Inf] 166666.6667 1e-8
} -result 1

test p1-hand {equation (1)} -body {
    # 1 / (2 pi x 235.018 Ohm x 1 uF) = 677.20 Hz
    close_to [p1 235.01762632 1e-6] 677.20428 1e-6
} -result 1

test p2-hand {equation (2)} -body {
    # 1 / (2 pi x 10 MOhm x 50 fF) = 1 / 3.14159 us = 318.31 kHz
    close_to [p2 10e6 50e-15] 318309.886 1e-6
} -result 1

test p3-hand {equation (3)} -body {
    # 1 / (2 pi x 200 Ohm x 45.4 pF) = 1 / 57.051 ns = 17.528 MHz
    close_to [p3 200 45.4e-12] 17528077.4 1e-6
} -result 1

# equation (4)
# gm1 = 30 uS, gm2 = 20 uS, ro1 = 10 MOhm, gm3 = 25 uS, gm4 = 100 uS, ro2 = 5 MOhm
#   loop M1-M2:    30u x 20u x 10M = 6 mS
#   loop M1-M3-M4: 30u x 25u x 100u x 10M x 5M = 3.75 S
#   r_o,buf = 1 / (0.006 + 3.75) = 1 / 3.756 = 0.266241 Ohm
test loop1-hand {first term of equation (4)} -body {
    close_to [loop1_conductance 30e-6 20e-6 10e6] 6e-3
} -result 1

test loop2-hand {second term of equation (4)} -body {
    close_to [loop2_conductance 30e-6 25e-6 100e-6 10e6 5e6] 3.75
} -result 1

test robuf-dual-hand {equation (4)} -body {
    close_to [robuf_dual 30e-6 20e-6 10e6 25e-6 100e-6 5e6] [expr {1 / 3.756}]
} -result 1

# With ro2 moved into the first term the same point gives
# 1 / (30u x 20u x 10M x 5M + 30u x 25u x 100u x 10M) = 1 / 30000 S = 33.3 uOhm,
# some 8000 times less. This test must fail on a copy that makes that move.
test robuf-dual-terms-apart {equation (4) differs by more than 2x from its terms swapped by ro2} -body {
    set clean [robuf_dual 30e-6 20e-6 10e6 25e-6 100e-6 5e6]
    set moved [expr {1.0 / (30e-6 * 20e-6 * 10e6 * 5e6 + 30e-6 * 25e-6 * 100e-6 * 10e6)}]
    expr {max($clean / $moved, $moved / $clean) > 2}
} -result 1

# followers
test follower-hand {plain source follower, well at source} -body {
    # 1 / (25 uS + 0 + 0.1 uS) = 39.841 kOhm
    close_to [follower_ro 25e-6 0 0.1e-6] 39840.637 1e-7
} -result 1

test follower-body {plain source follower with body effect} -body {
    # 1 / (25 uS + 5 uS + 0.1 uS) = 33.223 kOhm
    close_to [follower_ro 25e-6 5e-6 0.1e-6] 33222.591 1e-7
} -result 1

test super-follower-hand {super source follower, first order} -body {
    # 1 / (25 uS x 20 uS x 10 MOhm) = 1 / 5 mS = 200 Ohm
    close_to [super_follower_ro 25e-6 20e-6 10e6] 200.0
} -result 1

test super-follower-exact-ideal {exact form with ideal bias and ro3 open} -body {
    # 1 / (25u x 20u x 10M + 20u) = 1 / 5.02 mS = 199.203 Ohm
    close_to [super_follower_ro_exact 25e-6 0 10e6 20e-6 Inf Inf] 199.20319 1e-7
} -result 1

test super-follower-exact-triode {exact form with a 1 MOhm bias source and ro3 of 1 MOhm} -body {
    # (20u + 1u) x (25u + 0.1u) / (0.1u + 1u) + 1u = 479.18 uS + 1 uS = 480.18 uS, 2082.5 Ohm
    close_to [super_follower_ro_exact 25e-6 0 10e6 20e-6 1e6 1e6] 2082.5445 1e-6
} -result 1

# headroom stack
test vg-min-inside {floor plus shift just under 0.6 V} -body {
    dict get [vg_min 0.499] verdict
} -result pass

test vg-min-outside {floor plus shift just over 0.6 V} -body {
    dict get [vg_min 0.501] verdict
} -result fail

test vg-min-figure {figure and limit of the floor} -body {
    set result [vg_min 0.43]
    list [close_to [dict get $result figure] 0.53] [dict get $result limit] [dict get $result sense]
} -result {1 0.6 max}

test vg-max-inside {ceiling plus shift just over VIN - 50 mV} -body {
    dict get [vg_max 0.351 1.98] verdict
} -result pass

test vg-max-outside {ceiling plus shift just under VIN - 50 mV} -body {
    dict get [vg_max 0.349 1.98] verdict
} -result fail

test vg-max-figure {figure and limit of the ceiling at 1.98 V} -body {
    set result [vg_max 0.43 1.98]
    list [close_to [dict get $result figure] 2.01] [close_to [dict get $result limit] 1.93] \
        [dict get $result sense]
} -result {1 1 min}

# pass device conditions, 1000 um of width
test drive-inside {drive just over 5.5 mA} -body {
    dict get [pass_drive 5.501e-6 1000] verdict
} -result pass

test drive-outside {drive just under 5.5 mA} -body {
    dict get [pass_drive 5.499e-6 1000] verdict
} -result fail

test wake-inside {wake just over 23.4 mA} -body {
    dict get [pass_wake 23.401e-6 1000] verdict
} -result pass

test wake-outside {wake just under 23.4 mA} -body {
    dict get [pass_wake 23.399e-6 1000] verdict
} -result fail

test leakage-inside {leakage just under 2 uA} -body {
    dict get [pass_leakage 1.999e-9 1000] verdict
} -result pass

test leakage-outside {leakage just over 2 uA} -body {
    dict get [pass_leakage 2.001e-9 1000] verdict
} -result fail

test width-wake-bound {least width where wake binds} -body {
    # max(5.5 mA / 0.629 uA, 23.4 mA / 0.732 uA) = max(8744, 31967) um
    close_to [pass_width 0.629e-6 0.732e-6] 31967.213 1e-7
} -result 1

test width-drive-bound {least width where drive binds} -body {
    # max(5.5 mA / 1 uA, 23.4 mA / 10 uA) = max(5500, 2340) um
    close_to [pass_width 1e-6 10e-6] 5500.0
} -result 1

test width-meets-both {the least width meets drive and wake, 0.1% less misses wake} -body {
    set width [pass_width 0.629e-6 0.732e-6]
    list [dict get [pass_drive 0.629e-6 $width] verdict] \
        [dict get [pass_wake 0.732e-6 [expr {$width * 1.0001}]] verdict] \
        [dict get [pass_wake 0.732e-6 [expr {$width * 0.999}]] verdict]
} -result {pass pass fail}

# worst corner
test worst-min-first {least value, listed first} -body {
    worst {tt 0.446 ss_cold 0.488} min
} -result {tt 0.446}

test worst-min-second {least value, listed second} -body {
    worst {ss_cold 0.488 tt 0.446} min
} -result {tt 0.446}

test worst-max-first {greatest value, listed first} -body {
    worst {ss_cold 0.488 tt 0.446} max
} -result {ss_cold 0.488}

test worst-max-second {greatest value, listed second} -body {
    worst {tt 0.446 ss_cold 0.488} max
} -result {ss_cold 0.488}

test worst-negative {negative figures} -body {
    list [worst {a -1 b -2} min] [worst {a -2 b -1} max]
} -result {{b -2} {b -1}}

# inputs that must fail
test bad-not-number {a word for a resistance} -body {
    p1 abc 1e-6
} -returnCodes error -result {p1: R_OUT is not a number: 'abc'}

test bad-empty {an empty capacitance} -body {
    p2 1e6 {}
} -returnCodes error -result {p2: C_i,buf is not a number: ''}

test bad-nan {NaN for a shift} -body {
    vg_min NaN
} -returnCodes error -result {vg_min: shift is not a number: 'NaN'}

test bad-negative-resistance {negative R_OUT} -body {
    p1 -235 1e-6
} -returnCodes error -result {p1: R_OUT must be greater than zero, not -235}

test bad-negative-divider {negative feedback resistor} -body {
    r_out 12e3 -100e3 100e3 240
} -returnCodes error -result {r_out: R_FB1 must not be negative, not -100e3}

test bad-negative-capacitance {negative C_P} -body {
    p3 200 -45e-12
} -returnCodes error -result {p3: C_P must be greater than zero, not -45e-12}

test bad-negative-conductance {negative gds} -body {
    follower_ro 25e-6 0 -1e-7
} -returnCodes error -result {follower_ro: gds1 must not be negative, not -1e-7}

test bad-negative-gm-dual {negative gm4} -body {
    robuf_dual 30e-6 20e-6 10e6 25e-6 -100e-6 5e6
} -returnCodes error -result {robuf_dual: gm4 must not be negative, not -100e-6}

test bad-word-dual {a word in equation (4)} -body {
    robuf_dual 30e-6 20e-6 10M 25e-6 100e-6 5e6
} -returnCodes error -result {robuf_dual: ro1 is not a number: '10M'}

test bad-zero-capacitance {zero C_L} -body {
    p1 235 0
} -returnCodes error -result {p1: C_L must be greater than zero, not 0}

test bad-zero-ro-buf {zero r_o,buf} -body {
    p3 0 45e-12
} -returnCodes error -result {p3: r_o,buf must be greater than zero, not 0}

test bad-zero-dual {zero gm1 leaves equation (4) without a denominator} -body {
    robuf_dual 0 20e-6 10e6 25e-6 100e-6 5e6
} -returnCodes error -result {robuf_dual: both loop terms are zero}

test bad-zero-follower {zero conductance in a follower} -body {
    follower_ro 0 0 0
} -returnCodes error -result {follower_ro: gm1 + gmb1 + gds1 is zero}

test bad-zero-super {zero ro1 in a super follower} -body {
    super_follower_ro 25e-6 20e-6 0
} -returnCodes error -result {super_follower_ro: gm1 gm3 ro1 is zero}

test bad-zero-divider {zero feedback divider} -body {
    r_out 12e3 0 0 240
} -returnCodes error -result {r_out: R_FB1 + R_FB2 must be greater than zero}

test bad-open-output {every branch at VOUT open} -body {
    r_out Inf Inf 100e3 Inf
} -returnCodes error -result {r_out: every branch at VOUT is open}

test bad-zero-wake {zero wake current per um} -body {
    pass_width 0.629e-6 0
} -returnCodes error -result {pass_width: wake current per um must be greater than zero, not 0}

test bad-zero-width {zero width} -body {
    pass_drive 0.629e-6 0
} -returnCodes error -result {pass_drive: width must be greater than zero, not 0}

test bad-negative-leakage {negative leakage} -body {
    pass_leakage -1e-9 1000
} -returnCodes error -result {pass_leakage: leakage per um must not be negative, not -1e-9}

test bad-vin {word for VIN} -body {
    vg_max 0.43 high
} -returnCodes error -result {vg_max: VIN is not a number: 'high'}

test bad-worst-value {a word among the corners} -body {
    worst {tt 0.446 ss_cold n/a} max
} -returnCodes error -result {worst: ss_cold is not a number: 'n/a'}

test bad-worst-empty {no corners} -body {
    worst {} min
} -returnCodes error -result {worst: no corners}

test bad-worst-odd {a corner without a value} -body {
    worst {tt 0.446 ss_cold} min
} -returnCodes error -result {worst: not a dict of corner and value: 'tt 0.446 ss_cold'}

test bad-worst-sense {a sense that is neither min nor max} -body {
    worst {tt 0.446} least
} -returnCodes error -result {worst: sense must be min or max, not 'least'}

# tool/swelt headroom
test headroom-no-tables {a missing table folder fails} -body {
    set folder [file join $scratch no-such-tables]
    file delete -force $folder
    lassign [swelt headroom -tables $folder] status output
    list $status [string match "*no table folder $folder*" $output]
} -result {1 1}

test headroom-missing-table {a table folder without the device's table fails} -setup {
    set folder [file join $scratch equations-tables]
    file delete -force $folder
    file mkdir [file join $folder ss_cold]
} -body {
    lassign [swelt headroom -tables $folder] status output
    list $status [string match "*pfet_01v8_lvt*ss_cold*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test headroom-nokit {a limits file of another kit fails} -setup {
    set folder [file join $scratch equations-nokit]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $top signoff ldo.limits.toml]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder ldo.limits.toml] w]
    puts -nonewline $channel [regsub -line {^kit = .*$} $text {kit = "nokit"}]
    close $channel
} -body {
    lassign [swelt headroom -limits [file join $folder ldo.limits.toml]] status output
    list $status [string match "*kit 'nokit'*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test headroom-bad-option {an unknown option fails} -body {
    lassign [swelt headroom -corner tt] status output
    list $status [string match "*unknown option '-corner'*" $output]
} -result {1 1}

# the length study of the pass device on the swept tables (make tables)
proc pass_verdict {length} {
    global top
    package require swelt::tables
    swelt::tables::directory [file join $top build tables]
    set device pfet_01v8/200
    set drive [dict get [swelt::tables::lookup ss_cold $device $length 1 1.07 0.15 0] id]
    set wake [dict get [swelt::tables::lookup ss_cold $device $length 1 1.07 0.42 0] id]
    set leakage [dict get [swelt::tables::lookup ff_hot $device $length 1 0.05 1.18 0] id]
    set width [pass_width $drive $wake]
    dict get [pass_leakage $leakage $width] verdict
}

test pass-length-short {at L = 0.15 um the width that meets drive and wake leaks more than 2 uA} -body {
    pass_verdict 0.15
} -result fail

test pass-length-drawn {at the drawn L = 0.22 um the width that meets drive and wake leaks less than 2 uA} -body {
    pass_verdict 0.22
} -result pass

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
