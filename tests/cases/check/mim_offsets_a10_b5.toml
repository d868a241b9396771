# One A unit moved 40 nm (A by 10 nm) and one B unit 10 nm (B by 5 nm), both right: the worst is A
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["A is 10.000 nm from the array's centre"]

[figures]
"centroid.A_nm" = 10.0
"centroid.B_nm" = 5.0
"centroid.A_B_nm" = 5.0
"centroid.worst_nm" = 10.0

[[edit]]
move_units = [1]
row = 1
dx = 40

[[edit]]
move_units = [2]
row = 1
dx = 10
