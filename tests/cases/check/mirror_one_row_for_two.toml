# A 1:4 mirror drawn in one row, checked against the recipe that needs two
# rows for its ratio: the finger counts agree but the rows do not
build = "tests/cases/mirror_1to4_wide.toml"
recipe = "primitives/mirror_1to4_n.toml"
expect = "fail"
says = ["rows: found 1 rows of gates, the recipe asks for 2",
        "dummy: found 2 dummies, the recipe asks for 4"]

[figures]
"fingers.A" = 2
"fingers.B" = 8
