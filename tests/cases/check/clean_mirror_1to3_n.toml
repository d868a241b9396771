# The 1:3 mirror of the case against the 1:4 recipe, checked against its own recipe
build = "tests/cases/mirror_1to3_n.toml"
expect = "pass"

[figures]
"rows" = 2
"fingers.A" = 2
"fingers.B" = 6
"dummies" = 4
"centroid.worst_nm" = 0.0
