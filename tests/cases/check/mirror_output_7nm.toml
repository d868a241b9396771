# 2:3 mirror, the output's three lower-row fingers moved 15 nm right: the
# output sits 7.5 nm off the centre, just past the limit, and fails
build = "primitives/mirror_2to3_n.toml"
expect = "fail"
says = ["centroid: B is 7.500 nm from the array's centre, the limit is 5 nm"]

[figures]
"centroid.B_nm" = 7.5
"centroid.worst_nm" = 7.5

[[edit]]
row = 0
move_gates = [1, 4, 5]
dx = 15
