# MiM array recipe with one group
primitive = "mim"
name = "mim_one"
ratio = "2"
w = 10.0
l = 10.0
