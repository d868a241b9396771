# Limits with a spec row that lacks its name
[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
figure = "tune.r_min_kohm"
max = 25
