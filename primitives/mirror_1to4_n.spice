* 1:4 nfet mirror in two rows, ABBBB over BBBBA
* The ratio cannot be centred in one row, so each row holds it once and the
* second row is the first mirrored: two fingers of the reference A and eight
* of the output B. A is diode-connected. Each row ends in two dummies at VSS.
.subckt mirror_1to4_n DA DB S VSS
XA1 DA DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XA2 DA DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB1 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB2 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB3 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB4 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB5 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB6 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB7 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB8 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
