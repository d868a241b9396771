# One of the two equal A fingers moved 10 nm right
# From the geometry: A's centroid moves 10 nm x 1/2 = 5 nm, B stays, so A lies 5 nm from B.
build = "primitives/pair_abba_n.toml"
expect = "pass"

[figures]
"centroid.A_nm" = 5.0
"centroid.A_B_nm" = 5.0

[[edit]]
move_gates = [1]
dx = 10
