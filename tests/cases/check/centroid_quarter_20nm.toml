# One of the four A fingers of the ABBA/BAAB pair moved 20 nm right
# From the geometry: 20 nm x 1/4 = 5 nm, on the limit.
build = "primitives/pair_abba_baab_n.toml"
expect = "pass"

[figures]
"centroid.A_B_nm" = 5.0

[[edit]]
row = 0
move_gates = [1]
dx = 20
