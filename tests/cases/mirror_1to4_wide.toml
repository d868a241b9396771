# 1:4 nfet mirror with two fingers a step, BBBBAABBBB in one row
primitive = "mirror"
name = "mirror_1to4_wide"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "1:4"
fingers = 2
