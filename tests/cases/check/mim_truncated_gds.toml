# The MiM array's GDS cut off halfway
build = "primitives/mim_2to1.toml"
expect = "error"
says = ["cannot be read"]

[[edit]]
truncate = 0.5
