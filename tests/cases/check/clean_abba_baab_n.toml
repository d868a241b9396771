# ABBA/BAAB nfet pair as built
build = "primitives/pair_abba_baab_n.toml"
expect = "pass"

[figures]
"gates" = 12
"rows" = 2
"fingers.A" = 4
"fingers.B" = 4
"dummies.row_ends" = 4
"rings.closed" = 1
"centroid.worst_nm" = 0.0
