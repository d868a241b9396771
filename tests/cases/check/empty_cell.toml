# Top cell with nothing in it
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["holds no gate", "port DA has no label", "found 0 closed rings"]

[figures]
"gates" = 0
"rings.closed" = 0

[[edit]]
empty = true
