# One A unit moved 20 nm (A by 5 nm) and one B unit 20 nm (B by 10 nm), both right: the worst is B
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["B is 10.000 nm from the array's centre"]

[figures]
"centroid.A_nm" = 5.0
"centroid.B_nm" = 10.0
"centroid.A_B_nm" = 5.0
"centroid.worst_nm" = 10.0

[[edit]]
move_units = [1]
row = 1
dx = 20

[[edit]]
move_units = [2]
row = 1
dx = 20
