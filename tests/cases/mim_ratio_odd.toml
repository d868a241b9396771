# MiM array recipe of 1:1, which has no palindrome of whole columns
primitive = "mim"
name = "mim_odd"
ratio = "1:1"
w = 10.0
l = 10.0
