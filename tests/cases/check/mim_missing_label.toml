# The MiM array with its TA port label removed
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["port TA has no label", "group A has 0 units, the recipe asks for 4"]

[figures]
"units.A" = 0
"units.B" = 2

[[edit]]
drop_label = "TA"
