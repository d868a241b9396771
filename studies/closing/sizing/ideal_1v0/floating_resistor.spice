* Floating resistor with ideal mirrors: the drains of M1 and M2 held 1.0 V below VDD, their currents copied exactly (handwritten study netlist)
.subckt floating_resistor X Y VC VDD VSS
*.PININFO X:B Y:B VC:I VDD:B VSS:B
XM1 d1 g1 X X sky130_fd_pr__nfet_g5v0d10v5 L=17 W=3.95 nf=1 m=1
XM2 d2 g2 Y Y sky130_fd_pr__nfet_g5v0d10v5 L=17 W=3.95 nf=1 m=1
XM3 g2 vcs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM4 VSS X g2 g2 sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM5 g1 vcs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM6 VSS Y g1 g1 sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 m=1
XM15 VDD VC vcs vcs sky130_fd_pr__nfet_g5v0d10v5 L=17 W=39 nf=1 m=1
XM16 VSS VSS vcs VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
vd1 VDD d1 1.0
vd2 VDD d2 1.0
f10 Y VSS vd1 1
f14 X VSS vd2 1
.ends
