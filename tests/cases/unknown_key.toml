# Recipe with a key the pair does not take
primitive = "pair"
name = "pair_unknown_key"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
fingers = 4
