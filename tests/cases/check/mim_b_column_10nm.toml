# Both B units of the MiM array moved 10 nm right, so B is 10 nm off: fails
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["centroid: B is 10.000 nm from the array's centre, the limit is 5 nm",
        "centroid: A is 10.000 nm from B, the limit is 5 nm"]

[figures]
"centroid.A_nm" = 0.0
"centroid.B_nm" = 10.0
"centroid.A_B_nm" = 10.0
"centroid.worst_nm" = 10.0

[[edit]]
move_units = [2]
row = 1
dx = 10

[[edit]]
move_units = [2]
row = 2
dx = 10
