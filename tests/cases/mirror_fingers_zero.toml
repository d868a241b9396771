# Mirror recipe with zero fingers a step
primitive = "mirror"
name = "mirror_no_fingers"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "1:2"
fingers = 0
