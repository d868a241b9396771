# A moved 5 nm and B moved 10 nm right: the worst is B, 10 nm off the array's centre
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["B is 10.000 nm from the array's centre"]

[figures]
"centroid.A_nm" = 5.0
"centroid.B_nm" = 10.0
"centroid.A_B_nm" = 5.0
"centroid.worst_nm" = 10.0

[[edit]]
move_gates = [1, 4]
dx = 5

[[edit]]
move_gates = [2, 3]
dx = 10
