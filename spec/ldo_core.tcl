# sizes of the error amplifier, the compensation and the divider of ldo_core
# each entry: device, width, length (um), and a count of repeated instances

# one microampere for each unit device; the sinks are unit devices too
dict set core unit_n {nfet_01v8 20 20}
dict set core unit_p {pfet_01v8 2 2}
dict set core sink_units 6

# the tail is mirrored from a current that rises with temperature, so that gm of
# the pair, and with it the gain of the shelf below, stays nearly constant
dict set core tail_source {nfet_01v8 20 2}
dict set core tail_resistor {res_high_po_0p35 77}
dict set core tail_units 4

dict set core pair {pfet_01v8_lvt 48 20 4}
dict set core cascode_n {nfet_01v8_lvt 64 2}
dict set core cascode_n_bias {nfet_01v8_lvt 2.5 4}

# the common-gate devices' gate must stay still up to a few MHz, or the fold
# pole that limits the margin at 5 mA moves down
dict set core cascode_n_cap {cap_mim_m3_2 30 30 3}
dict set core mirror {pfet_01v8 20 20 4}
dict set core cascode_p {pfet_01v8 8 2}
dict set core cascode_p_drop {res_high_po_0p35 250}
dict set core cascode_p_bias {pfet_01v8 2 2}

# current-buffer compensation from VSENSE into the output-side fold node
dict set core cc {cap_mim_m3_2 30 30 8}
dict set core co {cap_mim_m3_2 5 5 1}

# shelf at the amplifier output: a series resistor and capacitor to VSS that hold
# the gain between a few hundred hertz and the Cc zero near beta gm R
dict set core shelf_resistor {res_high_po_0p35 250 24}
dict set core shelf_capacitor {cap_mim_m3_2 30 30 16}

# divider, beta = 0.5: segments per half, and the capacitor across the upper half
# that cancels the pole of the input pair's gate on the tap
dict set core divider {res_high_po_2p85 470 2}
dict set core divider_cap {cap_mim_m3_2 30 30 2}

dict set core switch {1 0.15}

# the switches that hold EA, the tail's gate and PB at VIN in sleep are long,
# because open they still leak: each nA into EA is 0.04 mV of offset at the
# amplifier's input, and a short one on PB or the tail's gate cost 3 dB of PSRR
# at ff_hot
dict set core switch_long {1 1}
