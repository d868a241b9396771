# 2:3 mirror, the output's three lower-row fingers moved 10 nm right: the
# output sits 5 nm off the centre, on the limit, and passes
build = "primitives/mirror_2to3_n.toml"
expect = "pass"

[figures]
"centroid.A_nm" = 0.0
"centroid.B_nm" = 5.0
"centroid.A_B_nm" = 5.0
"centroid.worst_nm" = 5.0

[[edit]]
row = 0
move_gates = [1, 4, 5]
dx = 10
