# MiM array recipe with a negative group
primitive = "mim"
name = "mim_negative"
ratio = "2:-1"
w = 10.0
l = 10.0
