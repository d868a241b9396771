# Floating resistor specification without corners
kind = "analog"
kit = "sky130"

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
name = "offset"
min = -10
max = 10

[[spec]]
name = "port_mismatch_pos"
min = -2
max = 2

[[spec]]
name = "port_mismatch_neg"
min = -2
max = 2
