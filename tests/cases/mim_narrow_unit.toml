# MiM array recipe with a unit narrower than the MiM cap width
primitive = "mim"
name = "mim_narrow"
ratio = "2:1"
w = 0.995
l = 10.0
