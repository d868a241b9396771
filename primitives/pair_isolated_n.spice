* A|BB|A nfet pair in isolated p-wells on one deep n-well
* A has one finger in each outer well and B two fingers in the middle well. Each
* well is tied to its own device's source, SA or SB, and the dummies at the ends of
* a well tie gate, source, drain and body to that net. VDD is the n-well and deep
* n-well around the wells, and VSS the substrate.
.subckt pair_isolated_n DA DB GA GB SA SB VDD VSS
XA1 DA GA SA SA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XA2 DA GA SA SA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB1 DB GB SB SB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB2 DB GB SB SB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD1 SA SA SA SA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD2 SA SA SA SA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD3 SB SB SB SB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD4 SB SB SB SB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD5 SA SA SA SA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD6 SA SA SA SA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
