# Floating resistor specification, cut off inside a table
kind = "analog"

[[corner]]
name = "tt
process = "tt"
vdd = 5.0
