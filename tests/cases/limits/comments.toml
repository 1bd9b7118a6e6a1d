# strings that look like syntax
kind = "analog"  # kind of block
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "tagged"
figure = "notes.tag"
max = 1e6 # Hz
about = "channel #2, [a] {b = 1} (c)"
at = {code = [0, 31], note = "x # y"}
