# Mirror recipe with a reference of zero fingers
primitive = "mirror"
name = "mirror_zero"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "0:4"
