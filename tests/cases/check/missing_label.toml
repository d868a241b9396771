# The pair with its GA port label removed
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["port GA has no label", "belong to no device of the recipe"]

[[edit]]
drop_label = "GA"
