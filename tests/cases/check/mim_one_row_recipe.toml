# The two-row MiM array checked against a recipe of one active row
build = "primitives/mim_2to1.toml"
recipe = "tests/cases/mim_one_row.toml"
expect = "fail"
says = ["found 4 rows of units, the recipe asks for 3", "group A has 4 units, the recipe asks for 2",
        "found 14 dummies, the recipe asks for 12"]
