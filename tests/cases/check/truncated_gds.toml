# The pair's GDS cut off halfway
build = "primitives/pair_abba_n.toml"
expect = "error"
says = ["cannot be read"]

[[edit]]
truncate = 0.5
