# MiM array recipe whose pattern does not read the same backwards
primitive = "mim"
name = "mim_off_centre"
ratio = "2:1"
w = 10.0
l = 10.0
pattern = "AAB"
