# sizes of the level-shifted buffer, from the headroom study (doc/headroom.rst)
# each entry: device, width, length (um), and a count of repeated instances

dict set buffer unit_n {nfet_01v8 2 2}
dict set buffer unit_p {pfet_01v8 2 2}
dict set buffer cascode_bias {nfet_01v8 2 1}
dict set buffer pair {pfet_01v8_lvt 20 0.5 4}
dict set buffer tail_units 4
dict set buffer fold_units 4
dict set buffer cascode {nfet_01v8_lvt 2 2 2}
dict set buffer loop1_units 2
dict set buffer loop1_diode {nfet_01v8 1 1}
dict set buffer pulldown {nfet_01v8 1 1 4}
dict set buffer loop2_units 1
dict set buffer pullup {pfet_01v8 10 0.5}

# resistor chains: length of each segment (um) and segment count
dict set buffer shift {res_high_po_0p35 54 8}
dict set buffer shift_cap {cap_mim_m3_1 20 20 1}
dict set buffer zero {res_high_po_0p35 110 8}
dict set buffer zero_cap {cap_mim_m3_1 27 27 2}

dict set buffer switch_small {1 0.15}
dict set buffer switch_out {4 0.15}
