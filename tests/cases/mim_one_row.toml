# MiM 2:1 array recipe with one active row, under the name of the two-row instance
primitive = "mim"
name = "mim_2to1"
ratio = "2:1"
w = 10.0
l = 10.0
rows = 1
