* Test case: a cell of three devices, one on a continuation line
.subckt floating_resistor X Y VC VDD VSS
XM1 d1 g1 X X sky130_fd_pr__nfet_g5v0d10v5 L=17 W=4 nf=1 m=1
XM2 VDD VC Mid Mid sky130_fd_pr__nfet_g5v0d10v5
+ L=17 W=4 nf=1 m=1
XM3 g1 mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 m=1
.ends
.subckt other a b
XM9 a inner b b sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends
