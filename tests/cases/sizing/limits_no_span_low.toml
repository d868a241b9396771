# Floating resistor specification without the span_low row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "span_high"
min = 100

[[spec]]
name = "supply_current"
max = 150

[[spec]]
name = "area"
max = 20000
