# No GDS at the path given
build = "primitives/pair_abba_n.toml"
expect = "error"
says = ["not found"]

[[edit]]
delete = true
