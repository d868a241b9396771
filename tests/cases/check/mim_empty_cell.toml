# MiM array top cell with nothing in it
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["holds no MiM cap", "port BOT has no label", "found 0 closed rings"]

[figures]
"units" = 0
"rings.closed" = 0

[[edit]]
empty = true
