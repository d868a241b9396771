# One of the four A units moved 22 nm up, which moves A by 5.5 nm: just past the limit
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["centroid: A is 5.500 nm from the array's centre, the limit is 5 nm"]

[figures]
"rows" = 4
"centroid.A_nm" = 5.5
"centroid.B_nm" = 0.0
"centroid.A_B_nm" = 5.5
"centroid.worst_nm" = 5.5

[[edit]]
move_units = [1]
row = 2
dy = 22
