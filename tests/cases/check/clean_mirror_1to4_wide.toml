# 1:4 mirror of two fingers a step, BBBBAABBBB in one row, as built
build = "tests/cases/mirror_1to4_wide.toml"
expect = "pass"

[figures]
"gates" = 12
"rows" = 1
"fingers.A" = 2
"fingers.B" = 8
"dummies.row_ends" = 2
"rings.closed" = 1
"centroid.worst_nm" = 0.0
