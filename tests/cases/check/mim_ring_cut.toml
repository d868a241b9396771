# A 0.6 um gap cut in the first metal of the MiM array's ring, on its top side
build = "primitives/mim_2to1.toml"
expect = "fail"
says = ["found 0 closed rings", "no closed ring encloses every unit"]

[figures]
"rings.closed" = 0
"rings.open" = 1
"rings.units_outside" = 20

[[edit]]
cut = "met1"
side = "top"
length = 600
