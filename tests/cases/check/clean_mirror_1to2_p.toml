# Shipped mirror_1to2_p as built
build = "primitives/mirror_1to2_p.toml"
expect = "pass"

[figures]
"gates" = 10
"rows" = 2
"fingers.A" = 2
"fingers.B" = 4
"dummies" = 4
"dummies.row_ends" = 4
"dummies.off_body" = 0
"rings.closed" = 1
"rings.around_all" = 1
"centroid.worst_nm" = 0.0
