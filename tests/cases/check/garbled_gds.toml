# A file of plain text where the GDS should be
build = "primitives/pair_abba_n.toml"
expect = "error"
says = ["cannot be read"]

[[edit]]
garble = "this is not a GDS stream file\n"
