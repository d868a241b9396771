# Mirror recipe whose three groups all have odd counts, which no row centres
primitive = "mirror"
name = "mirror_three_odd"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "1:1:1"
