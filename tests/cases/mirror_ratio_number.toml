# Mirror recipe whose ratio is a number, not a string of groups
primitive = "mirror"
name = "mirror_number"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = 4
