# A 0.6 um gap cut in the tap of the ring's right side; first metal still closes the loop
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["found 0 closed rings", "does not close a loop"]

[figures]
"rings.closed" = 0
"rings.open" = 1
"rings.gates_outside" = 6

[[edit]]
cut = "tap"
side = "right"
length = 600
