# A good GDS checked against a recipe that is not TOML
build = "primitives/pair_abba_n.toml"
recipe = "tests/cases/garbled.toml"
expect = "error"
says = ["cannot be read"]
