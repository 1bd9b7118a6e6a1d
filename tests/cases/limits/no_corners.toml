kind = "analog"
kit = "sky130"

[[spec]]
name = "dropout"
figure = "dropout.dropout_mv"
max = 200
