# 1:3 nfet mirror in two rows, ABBB and its mirror image, in its substrate ring
primitive = "mirror"
name = "mirror_1to3_n"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "1:3"
