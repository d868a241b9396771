# MiM array recipe with three groups
primitive = "mim"
name = "mim_three"
ratio = "2:1:1"
w = 10.0
l = 10.0
