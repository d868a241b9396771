# MiM array recipe with a group of zero columns
primitive = "mim"
name = "mim_zero"
ratio = "2:0"
w = 10.0
l = 10.0
