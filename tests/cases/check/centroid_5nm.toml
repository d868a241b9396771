# Both A fingers of the ABBA pair moved 5 nm right: on the limit, passes
build = "primitives/pair_abba_n.toml"
expect = "pass"

[figures]
"centroid.A_nm" = 5.0
"centroid.B_nm" = 0.0
"centroid.A_B_nm" = 5.0
"centroid.worst_nm" = 5.0

[[edit]]
move_gates = [1, 4]
dx = 5
