# Both A fingers moved 10 nm right, then the pair hidden in a subcell
# A check that did not flatten would see no gate and nothing to judge.
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["centroid: A is 10.000 nm from the array's centre"]

[figures]
"centroid.A_B_nm" = 10.0

[[edit]]
move_gates = [1, 4]
dx = 10

[[edit]]
subcell = [1000, 2000]
