# sizes of the error amplifier, the compensation and the divider of ldo_core
# each entry: device, width, length (um), and a count of repeated instances

dict set core unit_n {nfet_01v8 2 2}
dict set core unit_p {pfet_01v8 2 2}
dict set core tail_units 1
dict set core pair {pfet_01v8_lvt 2 2 1}
dict set core sink_units 3
dict set core cascode_n {nfet_01v8_lvt 5 2}
dict set core cascode_n_bias {nfet_01v8_lvt 0.7 4}
dict set core mirror {pfet_01v8 5 2}
dict set core cascode_p {pfet_01v8 5 2}
dict set core cascode_p_drop {res_high_po_0p35 250}
dict set core cascode_p_bias {pfet_01v8 2 2}

# current-buffer compensation from VSENSE into the output-side fold node,
# and the capacitance at the amplifier output that sets the unity-gain frequency
dict set core cc {cap_mim_m3_2 30 30 4}
dict set core co {cap_mim_m3_2 10 10 1}

# divider, beta = 0.5: segments per half
dict set core divider {res_high_po_0p35 50 2}

dict set core switch {1 0.15}
