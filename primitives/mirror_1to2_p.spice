* 1:2 pfet mirror in two rows, ABB over BBA, in its n-well
* Each row holds the ratio once and the second row is the first mirrored: two
* fingers of the reference A and four of the output B. A is diode-connected.
* The n-well is the body at VDD, and the dummies tie to it.
.subckt mirror_1to2_p DA DB S VDD
XA1 DA DA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XA2 DA DA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XB1 DB DA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XB2 DB DA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XB3 DB DA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XB4 DB DA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends
