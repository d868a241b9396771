# One of the two B units moved 11 nm right, which moves B by 5.5 nm: just past the limit
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["centroid: B is 5.500 nm from the array's centre, the limit is 5 nm"]

[figures]
"centroid.A_nm" = 0.0
"centroid.B_nm" = 5.5
"centroid.A_B_nm" = 5.5
"centroid.worst_nm" = 5.5

[[edit]]
move_units = [2]
row = 1
dx = 11
