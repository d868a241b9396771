# Mirror recipe with a pattern of another ratio
primitive = "mirror"
name = "mirror_wrong_ratio"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "1:2"
pattern = "ABBA"
