# Recipe for a kit that is not installed
primitive = "pair"
name = "pair_nokit"
kit = "nokit"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
