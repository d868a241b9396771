# Mirror recipe with a channel just below 0.5 um
primitive = "mirror"
name = "mirror_short"
device = "sky130_fd_pr__pfet_g5v0d10v5"
w = 2.0
l = 0.495
ratio = "1:2"
