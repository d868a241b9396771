* 1:1 nfet mirror in one row, ABBA
* Two fingers each of the reference A and the output B. A is diode-connected:
* its drain DA is the gate of every finger. The dummies at the row ends tie
* gate, source, drain and body to VSS.
.subckt mirror_1to1_n DA DB S VSS
XA1 DA DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XA2 DA DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB1 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB2 DB DA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
