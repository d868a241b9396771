# The MiM array checked against a recipe whose ratio has no centred pattern
build = "primitives/mim_2to1.toml"
recipe = "tests/cases/mim_ratio_odd.toml"
expect = "error"
says = ["odd number of columns in both groups"]
