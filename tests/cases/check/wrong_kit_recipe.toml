# A good GDS checked against a recipe for a kit the library does not draw
build = "primitives/pair_abba_n.toml"
recipe = "tests/cases/wrong_kit.toml"
expect = "error"
says = ["kit 'nokit' is not supported"]
