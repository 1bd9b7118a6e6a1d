#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set top [file dirname $tests]
lappend auto_path [file join $top tool lib]
package require swelt::loop
set scratch [file join $top build tests loop]
file mkdir $scratch

set pi [expr {acos(-1)}]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# loop gain from poles and zeros in Hz on the bench's grid, as rows of {f dB degrees}
proc rational {gain poles {zeros {}}} {
    set points {}
    foreach f [swelt::loop::grid] {
        set t [list $gain 0.0]
        foreach zero $zeros {set t [swelt::model::cmul $t [list 1.0 [expr {$f / $zero}]]]}
        foreach pole $poles {set t [swelt::model::cmul $t [swelt::model::cinv [list 1.0 [expr {$f / $pole}]]]]}
        lappend points [list $f {*}$t]
    }
    return [swelt::loop::bode $points]
}

# unity-gain frequency and margin of the same loop by bisection on its magnitude
proc analytic {gain poles {zeros {}}} {
    set magnitude {f {
        upvar gain gain poles poles zeros zeros
        set m $gain
        foreach zero $zeros {set m [expr {$m * hypot(1, $f / $zero)}]}
        foreach pole $poles {set m [expr {$m / hypot(1, $f / $pole)}]}
        return $m
    }}
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {[apply $magnitude $f] > 1} {set low $f} else {set high $f}
    }
    set phase 0.0
    foreach zero $zeros {set phase [expr {$phase + atan($f / $zero)}]}
    foreach pole $poles {set phase [expr {$phase - atan($f / $pole)}]}
    return [list $f [expr {180 + $phase * 180 / acos(-1)}]]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# margin of known loops
test margin-two-pole {a two-pole loop gives the analytic unity-gain frequency and margin} -body {
    lassign [analytic 1000 {100 1e5}] f_u pm
    set found [swelt::loop::margin [rational 1000 {100 1e5}]]
    list [within [dict get $found f_u] $f_u 0.002] [expr {abs([dict get $found pm] - $pm) < 0.05}] \
        [format %.1f $pm] [format %.2f [dict get $found dc_db]]
} -result {1 1 51.9 60.00}

test margin-zero {a loop with the zero of Cc between its poles gives the analytic figures} -body {
    set poles {360 25e3 1.1e6 3.4e7}
    lassign [analytic 2200 $poles 5e4] f_u pm
    set found [swelt::loop::margin [rational 2200 $poles 5e4]]
    list [within [dict get $found f_u] $f_u 0.002] [expr {abs([dict get $found pm] - $pm) < 0.05}]
} -result {1 1}

test margin-without-zero {the same loop without its zero has far less margin} -body {
    set with [swelt::loop::margin [rational 2200 {360 25e3 1.1e6 3.4e7} 5e4]]
    set without [swelt::loop::margin [rational 2200 {360 25e3 1.1e6 3.4e7}]]
    expr {[dict get $with pm] - [dict get $without pm] > 30}
} -result 1

test margin-below-unity {a loop that stays below 0 dB fails} -body {
    swelt::loop::margin [rational 0.5 {100}]
} -returnCodes error -match glob -result {the loop gain never falls through 0 dB*(-6.0 dB to*}

test margin-above-unity {a loop that stays above 0 dB up to 1 GHz fails} -body {
    swelt::loop::margin [rational 1e12 {1}]
} -returnCodes error -match glob -result {the loop gain never falls through 0 dB between 1 Hz and 1e+09 Hz*}

test margin-first-fall {the first fall through 0 dB counts, not a later one after a peak} -body {
    set rows {{1 20 -90} {10 0.5 -100} {100 -3 -120} {1000 2 -150} {10000 -10 -200}}
    set found [swelt::loop::margin $rows]
    list [format %.4g [dict get $found f_u]] [format %.2f [dict get $found pm]]
} -result {13.89 77.14}

test margin-falling-frequencies {rows whose frequency does not rise fail} -body {
    swelt::loop::margin {{10 20 -90} {1 -20 -120}}
} -returnCodes error -match glob -result {*do not rise*}

test margin-garbled-row {a row that is not a number fails} -body {
    swelt::loop::margin {{1 20 -90} {10 x -120}}
} -returnCodes error -match glob -result {*'x', not a number}

test bode-unwrap {the phase is unwrapped from the first point} -body {
    set rows [swelt::loop::bode {{1 -1 0.1} {2 -1 -0.1} {3 0 -1}}]
    lmap row $rows {format %.1f [lindex $row 2]}
} -result {174.3 185.7 270.0}

# worst margin
foreach {order margins} {
    least_first {ss_cold 52.0 tt 61.4 ff_hot 63.6}
    least_last {ff_hot 63.6 tt 61.4 ss_cold 52.0}
    least_middle {tt 61.4 ss_cold 52.0 ff_hot 63.6}
} {
    test worst-$order "the least of unequal margins is picked, $order" -body {
        swelt::loop::worst $margins
    } -result {ss_cold 52.0}
}

test worst-empty {no margins fail} -body {
    swelt::loop::worst {}
} -returnCodes error -result {no margins to pick from}

test worst-garbled {a margin that is not a number fails} -body {
    swelt::loop::worst {tt 61.4 ss_cold nan}
} -returnCodes error -match glob -result {ss_cold: margin 'nan' is not a number}

# comparison with ngspice
proc checked {p2_ratio p3_ratio pm_difference} {
    set predicted {p2 2.7e4 p3 3.4e7 pm 61.4}
    set bench [list vout_v 1.197 pm_deg [expr {61.4 + $pm_difference}]]
    set poles [list vout_v 1.197 p2_hz [expr {2.7e4 * $p2_ratio}] p3_hz [expr {3.4e7 * $p3_ratio}]]
    lmap row [swelt::loop::check "tt load_ma=5" $predicted $bench $poles] {lindex $row 5}
}

foreach {name ratio verdict} [list inside_high 1.499 pass outside_high 1.501 fail \
    inside_low [expr {1 / 1.499}] pass outside_low [expr {1 / 1.501}] fail] {
    test compare-p2-$name "p2 at [format %.4f $ratio] times the prediction: $verdict" -body {
        checked $ratio 1.0 0.0
    } -result [list $verdict pass pass]
    test compare-p3-$name "p3 at [format %.4f $ratio] times the prediction: $verdict" -body {
        checked 1.0 $ratio 0.0
    } -result [list pass $verdict pass]
}

foreach {name difference verdict} {inside_high 4.99 pass outside_high 5.01 fail inside_low -4.99 pass outside_low -5.01 fail} {
    test compare-margin-$name "a margin $difference degrees from the prediction: $verdict" -body {
        checked 1.0 1.0 $difference
    } -result [list pass pass $verdict]
}

test compare-margin-difference {the difference is simulated less predicted} -body {
    format %.2f [lindex [swelt::loop::compare_margin 61.4 59.6 5] 0]
} -result -1.80

test compare-margin-garbled {a margin that is not a number fails} -body {
    swelt::loop::compare_margin 61.4 59.6x 5
} -returnCodes error -match glob -result {the simulated margin '59.6x' is not a number}

test compare-other-point {poles measured at another VOUT than the bench's fail} -body {
    swelt::loop::check tt {p2 2.7e4 p3 3.4e7 pm 61.4} {vout_v 1.197 pm_deg 60} {vout_v 1.799 p2_hz 2.7e4 p3_hz 3.4e7}
} -returnCodes error -match glob -result {the poles deck settled at VOUT = 1.7990 V*1.1970 V}

# ngspice output
set bench_output "vout_v = 1.1971\nugf_hz              =  3.405726e+05\nloop_phase          =  -1.204458e+02\ndc_gain_db          =  6.705455e+01\npm_deg = 59.5542\n"

test bench-figures {the figures of the stability bench are read} -body {
    swelt::loop::bench_figures $bench_output
} -result {vout_v 1.1971 ugf_hz 3.405726e+05 dc_gain_db 6.705455e+01 pm_deg 59.5542}

test bench-missing-margin {a bench output without pm_deg fails} -body {
    swelt::loop::bench_figures [string map {{pm_deg = 59.5542} {}} $bench_output]
} -returnCodes error -result {no pm_deg in the ngspice output}

test bench-garbled-margin {a margin that ngspice could not compute fails} -body {
    swelt::loop::bench_figures [string map {59.5542 nan} $bench_output]
} -returnCodes error -match glob -result {pm_deg is not a number*}

test poles-missing {a poles output without p3_hz fails} -body {
    swelt::loop::pole_figures "vout_v = 1.197\nro_ea_ohm = 2.6e7\np2_hz = 2.4e4\n"
} -returnCodes error -result {no p3_hz in the ngspice output}

test poles-garbled {a poles output with a garbled figure fails} -body {
    swelt::loop::pole_figures "vout_v = 1.197\np2_hz = 2.4e4x\np3_hz = 3.2e7\n"
} -returnCodes error -match glob -result {p2_hz is not a number*}

test curve-read {a wrdata file is read as rows of frequency, dB and degrees} -body {
    set path [file join $scratch curve.txt]
    write_file $path " 1.00000000e+00  6.70545495e+01 -1.59255703e-01 \n 1.05925373e+00  6.70545455e+01 -1.68692145e-01 \n"
    swelt::loop::read_curve $path
} -result {{1.00000000e+00 6.70545495e+01 -1.59255703e-01} {1.05925373e+00 6.70545455e+01 -1.68692145e-01}}

test curve-missing {a missing wrdata file fails} -body {
    swelt::loop::read_curve [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {no loop gain in *nothing.txt}

test curve-garbled {a wrdata line with a field that is not a number fails} -body {
    set path [file join $scratch garbled.txt]
    write_file $path " 1.0 67.0 -0.1\n 1.06 6.7e+01x -0.2\n"
    swelt::loop::read_curve $path
} -returnCodes error -match glob -result {*garbled.txt:2: '6.7e+01x' is not a number}

test curve-short-line {a wrdata line without its phase fails} -body {
    set path [file join $scratch short.txt]
    write_file $path " 1.0 67.0 -0.1\n 1.06 67.0\n"
    swelt::loop::read_curve $path
} -returnCodes error -match glob -result {*short.txt:2: 2 columns where*}

test curve-empty {an empty wrdata file fails} -body {
    set path [file join $scratch empty.txt]
    write_file $path ""
    swelt::loop::read_curve $path
} -returnCodes error -match glob -result {*holds 0 rows*}

# decks
set corner {name ss_cold process ss vdd 1.62 temp -40}

test stability-deck {the bench gets the corner's models, temperature and point, and writes its loop gain} -body {
    set text [swelt::loop::stability_deck $top $corner 0 31 100]
    list [regexp {\.include \S+/parameters_fet_ss.spice\n.*\.include \S+/parameters_res_[a-z]+.spice\n.*\n\.temp -40\n} $text] \
        [regexp -line {^\.param vdd=1.62 load_ma=0 code=31 esr_mohm=100 } $text] \
        [regexp -line "^\\.include [file join $top cells ldo_core.spice]$" $text] \
        [regexp {wrdata loop.txt loop_db loop_deg\n\.endc} $text]
} -result {1 1 1 1}

test poles-deck {the poles deck breaks the loop with the inductor and injects at EA and GATE} -body {
    set text [swelt::loop::poles_deck $top $corner 5 20 1]
    list [regexp -line {^[vi]probe} $text] [regexp -line {^lbreak vout sense 1e9$} $text] \
        [regexp -line {^iinject_ea 0 xcore.ea } $text] [regexp -line {^iinject_gate 0 xcore.gate } $text] \
        [regexp {^\* p2 and p3 of ldo_core, written by tool/swelt loop} $text] \
        [regexp -all {set num_threads=1} $text]
} -result {0 1 1 1 1 1}

test stability-deck-no-lib {a bench without a .lib line fails} -body {
    set bench [file join $scratch bench benches stability.sp]
    file mkdir [file dirname $bench]
    write_file $bench "* copy\n.param vdd=1.8 load_ma=5 code=20 esr_mohm=1\n.control\nset num_threads=1\n.endc\n.end\n"
    swelt::loop::stability_deck [file join $scratch bench] $corner 5 20 1
} -returnCodes error -match glob -result {*must hold exactly one .lib line}

test stability-deck-missing {a missing bench fails} -body {
    swelt::loop::stability_deck [file join $scratch nowhere] $corner 5 20 1
} -returnCodes error -match glob -result {no bench *stability.sp}

test code-range {a code outside 0 to 31 fails} -body {
    swelt::loop::vout 32
} -returnCodes error -result {code '32' is not one of 0 to 31}

# the model at a hand-made point: the buffer of the sized point, and an amplifier
# whose fold, mirror and capacitances are pushed out of the way
source [file join $tests cases sized_point.tcl]
set buffer [dict get $points {tt load_ma=5}]
set passives {r_shift 437.5e3 r_zero 883e3 c_zero 2.95e-12 c_shift 0.8e-12 r_divider 200e3 cc 1e-18}
set amplifier [dict create buffer $buffer passives $passives \
    k_mirror_side 2.5e-6 k_output_side 2.5e-6 g_c1 1.0 g_c2 1.0 gds_c2 1e-6 g_x1 0 g_x2 0 \
    c_x1 0 c_x2 0 gm_m1 1.0 gm_m2 1.0 c_n1 0 g_p 1e-6 c_ibuf 0 c_ea 1e-18 cc 1e-18 g_shift 0 \
    gm_pass 0.08 gds_pass 2.25e-3 r_divider 200e3 c_ff 0 c_tap 0]

test model-dc {at 1 Hz the loop gain is beta gm_ea r_o,ea times the buffer's gain times gm_p R_OUT} -body {
    set t [swelt::model::cabs [swelt::loop::gain $amplifier 1e-3 1.0]]
    set g_loop [expr {1.0 / [swelt::model::robuf $buffer] - [dict get $buffer g_out]}]
    set h_buf [expr {$g_loop / ($g_loop + [dict get $buffer g_out])}]
    set r_out [expr {1.0 / (2.25e-3 + 1 / 200e3)}]
    within $t [expr {0.5 * 5e-6 * 1e6 * $h_buf * 0.08 * $r_out}] 0.001
} -result 1

test model-level-shift {the gds of the shift sink raises the buffer's gain by g R_shift at low frequency} -body {
    set with [dict replace $amplifier g_shift 1e-7]
    set ratio [expr {[swelt::model::cabs [swelt::loop::gain $with 1e-3 1.0]] / [swelt::model::cabs [swelt::loop::gain $amplifier 1e-3 1.0]]}]
    within $ratio [expr {1 + 1e-7 * 437.5e3}] 1e-4
} -result 1

test model-zero {Cc adds the zero beta gm_ea / (2 pi Cc) to the loop gain} -body {
    set with [dict replace $amplifier cc 10e-12]
    set zero [expr {0.5 * 5e-6 / (2 * $pi * 10e-12)}]
    set at_zero [expr {[swelt::model::cabs [swelt::loop::gain $with 1e-3 $zero]] / [swelt::model::cabs [swelt::loop::gain $amplifier 1e-3 $zero]]}]
    list [within $at_zero [expr {sqrt(2)}] 0.001] [format %.4g [dict get [swelt::loop::figures $with 1e-3] zero]]
} -result {1 3.979e+04}

test model-esl {the capacitor's ESL leaves a notch in the loop gain at its series resonance} -body {
    set f [expr {1 / (2 * $pi * sqrt(1e-9 * 1e-6))}]
    set notch [swelt::model::cabs [swelt::loop::gain $amplifier 1e-3 $f]]
    set below [swelt::model::cabs [swelt::loop::gain $amplifier 1e-3 [expr {$f / 2}]]]
    expr {$notch < $below / 20}
} -result 1

test model-esr {100 mOhm of ESR flattens the loop gain above its zero} -body {
    set f 1e7
    set low [swelt::model::cabs [swelt::loop::gain $amplifier 1e-3 $f]]
    set high [swelt::model::cabs [swelt::loop::gain $amplifier 0.1 $f]]
    within [expr {$high / $low}] [expr {hypot(0.1, 2 * $pi * $f * 1e-9 - 1 / (2 * $pi * $f * 1e-6)) / abs(2 * $pi * $f * 1e-9 - 1 / (2 * $pi * $f * 1e-6))}] 0.01
} -result 1

# the shelf, the tap and the corner at EA
set shelf_passives {r_shelf_segment 250e3 c_shelf_body 10e-15 shelf_segments 24 c_shelf 29e-12}

test shelf-series {one segment without body capacitance is the series resistor and capacitor} -body {
    set w [expr {2 * $pi * 1e3}]
    set y [swelt::loop::shelf {r_shelf_segment 6e6 c_shelf_body 0 shelf_segments 1 c_shelf 29e-12} $w]
    set z [swelt::model::cinv $y]
    list [within [lindex $z 0] 6e6 1e-9] [within [lindex $z 1] [expr {-1 / ($w * 29e-12)}] 1e-9]
} -result {1 1}

test shelf-low-frequency {well below its corner the shelf is its capacitor and every segment's body} -body {
    set w [expr {2 * $pi * 0.01}]
    set y [swelt::loop::shelf $shelf_passives $w]
    within [expr {[lindex $y 1] / $w}] [expr {29e-12 + 24 * 10e-15}] 1e-4
} -result 1

test shelf-plateau {between the corner of the capacitor and that of the bodies the shelf is its resistance} -body {
    set z [swelt::model::cinv [swelt::loop::shelf $shelf_passives [expr {2 * $pi * 1e4}]]]
    within [swelt::model::cabs $z] [expr {24 * 250e3}] 0.02
} -result 1

test shelf-none {sizes without a shelf give no admittance} -body {
    swelt::loop::shelf {r_shift 1} 1e3
} -result {0 0}

test tap-compensated {a capacitor across the upper half equal to the tap's keeps the divider flat} -body {
    set ss {r_divider 200e3 c_ff 5e-12 c_tap 5e-12}
    lmap f {1 1e5 1e7} {format %.6f [swelt::model::cabs [swelt::loop::tap $ss [expr {2 * $pi * $f}]]]}
} -result {0.500000 0.500000 0.500000}

test tap-pole {without it the tap falls 3 dB at 1 / (2 pi R / 4 C)} -body {
    set ss {r_divider 200e3 c_ff 0 c_tap 5e-12}
    set f [expr {1 / (2 * $pi * 50e3 * 5e-12)}]
    within [swelt::model::cabs [swelt::loop::tap $ss [expr {2 * $pi * $f}]]] [expr {0.5 / sqrt(2)}] 1e-6
} -result 1

test tap-overcompensated {a larger capacitor across the upper half lifts the tap above beta at high frequency} -body {
    set ss {r_divider 200e3 c_ff 10e-12 c_tap 5e-12}
    within [swelt::model::cabs [swelt::loop::tap $ss [expr {2 * $pi * 1e8}]]] [expr {10.0 / 15}] 1e-3
} -result 1

test ea-corner-shelf {with the shelf p2 is the pole of r_o,ea plus the shelf's resistance and capacitor} -body {
    set with [dict replace $amplifier passives [dict merge $passives $shelf_passives] g_p 1e-8]
    set expected [expr {1 / (2 * $pi * (1e8 + 6e6) * (29e-12 + 24 * 10e-15))}]
    within [swelt::loop::ea_corner $with] $expected 0.02
} -result 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
