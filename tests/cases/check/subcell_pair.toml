# The ABBA pair moved whole into a subcell, placed 1 um right and 2 um up
# The check flattens first, so it reads the same figures as the flat cell.
build = "primitives/pair_abba_n.toml"
expect = "pass"

[figures]
"gates" = 6
"fingers.A" = 2
"rings.closed" = 1
"centroid.worst_nm" = 0.0

[[edit]]
subcell = [1000, 2000]
