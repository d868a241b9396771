# One of the two B units moved 10 nm right, which moves B by 5 nm: on the limit, passes
build = "primitives/mim_2to1.toml"
expect = "pass"

[figures]
"columns" = 5
"centroid.B_nm" = 5.0
"centroid.A_B_nm" = 5.0
"centroid.worst_nm" = 5.0

[[edit]]
move_units = [2]
row = 1
dx = 10
