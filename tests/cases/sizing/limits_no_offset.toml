# Floating resistor specification without the offset row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "span_low"
max = 25

[[spec]]
name = "span_high"
min = 100

[[spec]]
name = "supply_current"
max = 150

[[spec]]
name = "area"
max = 20000

[[spec]]
name = "port_mismatch_pos"
min = -2
max = 2

[[spec]]
name = "port_mismatch_neg"
min = -2
max = 2
