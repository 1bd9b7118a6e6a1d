kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
vdd = 1.8
temp = 27
