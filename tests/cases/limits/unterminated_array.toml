kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "reference_spread"
figure = "reference.vref_v"
samples = [10, 40
