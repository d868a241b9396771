# The one-row ABBA pair checked against the two-row ABBA/BAAB recipe
build = "primitives/pair_abba_n.toml"
recipe = "primitives/pair_abba_baab_n.toml"
expect = "fail"
says = ["found 1 rows of gates, the recipe asks for 2", "device A has 2 fingers, the recipe asks for 4"]
