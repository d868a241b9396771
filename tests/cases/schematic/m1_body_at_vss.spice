* floating resistor, M1 body at VSS
.subckt floating_resistor X Y VC VDD VSS
*.PININFO X:B Y:B VC:I VDD:B VSS:B
XM1 d1 g1 X VSS sky130_fd_pr__nfet_g5v0d10v5 L=17 W=4 nf=1 m=1
XM2 d2 g2 Y Y sky130_fd_pr__nfet_g5v0d10v5 L=17 W=4 nf=1 m=1
XM3 g2 vcs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM4 VSS X g2 g2 sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM5 g1 vcs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM6 VSS Y g1 g1 sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM7 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=18 W=30 nf=1 m=1
XM8 n1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=18 W=30 nf=1 m=1
XM9 n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=18 W=1 nf=1 m=1
XM10 Y n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=18 W=1 nf=1 m=1
XM11 d2 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=18 W=30 nf=1 m=1
XM12 n2 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=18 W=30 nf=1 m=1
XM13 n2 n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=18 W=1 nf=1 m=1
XM14 X n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=18 W=1 nf=1 m=1
XM15 VDD VC vcs vcs sky130_fd_pr__nfet_g5v0d10v5 L=17 W=40 nf=1 m=1
XM16 VSS VSS vcs VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
.ends
