# ABBA nfet pair as built
build = "primitives/pair_abba_n.toml"
expect = "pass"

[figures]
"gates" = 6
"rows" = 1
"fingers.A" = 2
"fingers.B" = 2
"dummies.row_ends" = 2
"rings.closed" = 1
"centroid.worst_nm" = 0.0
