# One of the four A fingers of the ABBA/BAAB pair moved 25 nm right
# From the geometry: 25 nm x 1/4 = 6.25 nm, the smallest step past the limit on the 5 nm grid.
build = "primitives/pair_abba_baab_n.toml"
expect = "fail"
says = ["A is 6.250 nm from the array's centre"]

[figures]
"centroid.A_B_nm" = 6.25
"centroid.worst_nm" = 6.25

[[edit]]
row = 0
move_gates = [1]
dx = 25
