kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "high"
figure = "codes.step_mv"
min = 15
max = 25
at = {vdd = 1.8, code = [31, 20]}

[[spec]]
name = "low"
figure = "codes.step_mv"
min = 10
max = 30
at = {vdd = [1.98, 1.62], code = 0}
