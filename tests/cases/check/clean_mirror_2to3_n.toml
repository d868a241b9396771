# Shipped mirror_2to3_n as built
build = "primitives/mirror_2to3_n.toml"
expect = "pass"

[figures]
"gates" = 14
"rows" = 2
"fingers.A" = 4
"fingers.B" = 6
"dummies" = 4
"dummies.row_ends" = 4
"dummies.off_body" = 0
"rings.closed" = 1
"rings.around_all" = 1
"centroid.worst_nm" = 0.0
