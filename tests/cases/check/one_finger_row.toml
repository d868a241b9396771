# The second row of the ABBA/BAAB pair cut down to one A finger and its own source and drain,
# with no dummy at either end
build = "primitives/pair_abba_baab_n.toml"
expect = "fail"
says = ["row end at", "is an active gate on GA", "device A has 3 fingers"]

[figures]
"rows" = 2
"fingers.A" = 3
"fingers.B" = 2
"gates" = 7

[[edit]]
row = 1
keep_gate = 2
