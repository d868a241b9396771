# Recipe with a channel length below 0.5 um
primitive = "pair"
name = "pair_short"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 0.495
