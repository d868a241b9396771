# Shipped mirror_1to1_n as built
build = "primitives/mirror_1to1_n.toml"
expect = "pass"

[figures]
"gates" = 6
"rows" = 1
"fingers.A" = 2
"fingers.B" = 2
"dummies" = 2
"dummies.row_ends" = 2
"dummies.off_body" = 0
"rings.closed" = 1
"rings.around_all" = 1
"centroid.worst_nm" = 0.0
