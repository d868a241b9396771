* ABBA pfet pair in an n-well with its n-tap ring
* Two fingers each of A and B share the source S. The well is the ring's net VDD,
* and the dummies at the row ends tie gate, source and drain to it.
.subckt pair_abba_p DA DB GA GB S VDD
XA1 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XA2 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XB1 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XB2 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends
