# Both A fingers of the ABBA pair moved 10 nm right: fails
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["centroid: A is 10.000 nm from the array's centre, the limit is 5 nm"]

[figures]
"centroid.A_B_nm" = 10.0
"centroid.worst_nm" = 10.0

[[edit]]
move_gates = [1, 4]
dx = 10
