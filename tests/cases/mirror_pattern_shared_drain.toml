# Mirror recipe with a pattern that puts A and B on one drain
primitive = "mirror"
name = "mirror_shared_drain"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "1:1"
pattern = "ABAB/BABA"
