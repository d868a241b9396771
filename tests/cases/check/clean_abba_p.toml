# ABBA pfet pair in its n-well as built
build = "primitives/pair_abba_p.toml"
expect = "pass"

[figures]
"gates" = 6
"dummies.off_body" = 0
"rings.closed" = 1
"centroid.worst_nm" = 0.0
