# Both B units of the MiM array moved 5 nm right: on the limit, passes
build = "primitives/mim_2to1.toml"
expect = "pass"

[figures]
"centroid.A_nm" = 0.0
"centroid.B_nm" = 5.0
"centroid.A_B_nm" = 5.0
"centroid.worst_nm" = 5.0

[[edit]]
move_units = [2]
row = 1
dx = 5

[[edit]]
move_units = [2]
row = 2
dx = 5
