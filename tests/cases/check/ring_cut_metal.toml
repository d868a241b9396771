# A 0.6 um gap cut in the ring's first metal on its top side; the tap stays closed
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["found 0 closed rings"]

[figures]
"rings.closed" = 0

[[edit]]
cut = "met1"
side = "top"
length = 600
