# Recipe without the channel length
primitive = "pair"
name = "pair_missing_key"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
