# the design's own choices, which tool/swelt size reads beside the limits of the specification

# headroom stack of the pass gate (V)
dict set regulator window {
    floor 0.10
    ceiling_drop 0.4
    vg_min 0.6
    vg_max_margin 0.05
    design_margin 0.05
}

# loop budgets
dict set regulator loop {
    unity_min 0.1e6
    unity_max 1e6
    p3_ratio 5
}

# output capacitor of the benches, with its series inductance
dict set regulator output {
    capacitance 1e-6
    inductance 1e-9
}

# wake: the VOUT ramp from 0 V to the wake code, and the pass device's spare current over it
dict set regulator wake {
    ramp 90e-6
    spare 1.3
}

# feedback divider; the pass device may leak half its current at the lowest code
dict set regulator divider {
    beta 0.5
    resistance 200e3
    leakage_share 0.5
}

# The 200 um table reads the wake current 1.6% high against a 200 um device in ngspice and
# interpolates within 3.5%, so the width from the tables is raised by 3%.
dict set regulator pass {
    device pfet_01v8
    table pfet_01v8/200
    finger_width 200
    per_instance 4
    columns 4
    drive_spare 1.1
    dropout_margin 0.05
    table_margin 1.03
}

# buffer: every mirror is built from unit devices of one unit current
dict set regulator buffer {
    current_budget 15e-6
    unit 1e-6
    unit_n {nfet_01v8 2 2}
    unit_p {pfet_01v8 2 2}
    cascode_bias {nfet_01v8 2 1}
    pair {pfet_01v8_lvt 20 0.5 4}
    tail_units 4
    fold_units 4
    cascode {nfet_01v8_lvt 2 2 2}
    loop1_units 2
    loop1_diode {nfet_01v8 1 1}
    pulldown_counts {1 2 3 4 5 6 7 8}
    loop2_units 1
    pullup {pfet_01v8 10 0.5}
    shift {res_high_po_0p35 8}
    shift_cap {cap_mim_m3_1 20 20 1}
    zero {res_high_po_0p35 110 8}
    zero_cap {cap_mim_m3_1 27 27 2}
    switch_small {1 0.15}
    switch_out {4 0.15}
}

# error amplifier, compensation and divider of ldo_core: budgets, then the design's choices
# in the form of the sizing, each entry a device, width, length (um) and a count. The
# core's share of VOUT sigma (%) is the architecture's (section Matching) and is judged on
# spread_samples fixed-seed samples. spread_other is the sigma of the groups outside the
# pair, the sinks and the mirror (cascodes, divider, buffer, bias) in the run of
# tool/swelt mismatch -samples 40 of doc/core.rst, section Accuracy under mismatch. The
# tool sizes the width of the input devices from what these leave, so the pair is given
# as a device, a length and a count only. The tool takes the tail's count from
# tail_counts and the current budget (20 uA at 125 C in the architecture, section Current
# budget), the sinks at 3/2 of it and the mirror's count equal to it, so neither count is
# given here. The common-gate devices are given as a device and a ratio of width to
# length, and the tool takes their length from cascode_lengths by the gain that the
# load_regulation row asks for. The capacitor across the upper half of the divider is a
# device and a unit's size, and the tool takes its count from ff_counts by the loop model,
# as it takes Cc and Co. Units
# carry one microampere and the sinks are units too. The tail is mirrored from a current
# that rises with temperature, so that gm of the pair and the gain of the shelf stay nearly
# constant. The capacitor on the gate of the common-gate devices keeps it still up to a few
# MHz, or the fold pole that limits the margin at full load moves down. The shelf at the
# amplifier output, a resistor and a capacitor to VSS, holds the gain between a few hundred
# hertz and the Cc zero near beta gm R. The capacitor across the upper half of the divider
# cancels the pole of the pair's gate on the tap. The switches that hold EA, the tail's gate
# and PB at VIN in sleep are long, because open they still leak: each nA into EA is 0.04 mV
# of offset at the amplifier's input, and a short one on PB or the tail's gate cost 3 dB of
# PSRR at ff_hot.
dict set regulator core {
    current_budget 20e-6
    spread 0.2
    spread_samples 20
    spread_other 0.064
    gain_margin 2
    margin 55
    load_fractions {0 0.002 0.006 0.02 0.06 0.2 0.4 1}
    cc_counts {4 5 6 7 8 9 10 11 12}
    co_counts {1 2 4 8}
    ff_counts {1 2 3 4}
    tail_counts {2 4 6 8}
    cascode_lengths {1 2 4}
    unit_n {nfet_01v8 20 20}
    unit_p {pfet_01v8 2 2}
    tail_source {nfet_01v8 20 2}
    tail_resistor {res_high_po_0p35}
    pair {pfet_01v8_lvt 20 4}
    cascode_n {nfet_01v8_lvt 32}
    cascode_n_bias {nfet_01v8_lvt 4}
    cascode_n_cap {cap_mim_m3_2 30 30}
    cn_cap_ratio 4
    mirror {pfet_01v8 20 20}
    cascode_p {pfet_01v8 4}
    cascode_p_drop {res_high_po_0p35}
    cascode_p_bias {pfet_01v8 2 2}
    cc {cap_mim_m3_2 30 30}
    co {cap_mim_m3_2 5 5}
    shelf_resistor {res_high_po_0p35 250 24}
    shelf_capacitor {cap_mim_m3_2 30 30 16}
    divider {res_high_po_2p85 2}
    divider_cap {cap_mim_m3_2 30 30}
    switch {1 0.15}
    switch_long 1
    switch_lengths {0.15 0.5 1 2}
    leakage 1e-9
}

# sizes set here over the tool's choice, each as key {value reason}
dict set regulator overrides {
    buffer.shift {54 "the 56 um that balance the two ends of the stack raise the gate lag at 200 kHz at ss_cold to 11.9 degrees in one of 20 mismatch samples, against 10.3 degrees at 54 um and a limit of 11.3 degrees, and take 14 mV of the amplifier's output headroom, while VG,max, which the pull-up holds near VIN, gains 2 mV"}
}
