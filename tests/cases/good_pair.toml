# Small ABBA nfet pair
primitive = "pair"
name = "pair_case"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 1.0
l = 0.5
pattern = "ABBA"
