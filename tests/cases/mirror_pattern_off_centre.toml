# Mirror recipe with a pattern whose groups do not share a centroid
primitive = "mirror"
name = "mirror_off_centre"
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0
ratio = "1:4"
pattern = "ABBBB"
