# MiM array recipe with a fractional group
primitive = "mim"
name = "mim_fraction"
ratio = "1.5:1"
w = 10.0
l = 10.0
