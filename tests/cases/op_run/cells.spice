* The cells of bench op
* floating_resistor
.subckt floating_resistor X Y VC VDD VSS
XM1 d1 g1 X X sky130_fd_pr__nfet_g5v0d10v5 l=17 w=3.95 nf=1 m=1
XM2 d2 g2 Y Y sky130_fd_pr__nfet_g5v0d10v5 l=17 w=3.95 nf=1 m=1
XM6 VSS Y g1 g1 sky130_fd_pr__pfet_g5v0d10v5 l=20 w=4 nf=1 m=1
XM4 VSS X g2 g2 sky130_fd_pr__pfet_g5v0d10v5 l=20 w=4 nf=1 m=1
XM15 VDD VC vcs vcs sky130_fd_pr__nfet_g5v0d10v5 l=17 w=13 nf=1 m=1
XM16a s16_1 VSS vcs VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM16b s16_2 VSS s16_1 VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM16c VSS VSS s16_2 VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM33 VDD vcl vcs vcs sky130_fd_pr__nfet_g5v0d10v5 l=17 w=4 nf=1 m=1
XM34 VDD VDD vcl vcl sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 nf=1 m=1
XM35a vcl vbp r35_1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM35b r35_1 vbp r35_2 VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM35c r35_2 vbp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM5 nr vcs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=4 nf=1 m=1
XM31 nr nr nb VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=4 nf=1 m=1
XM29 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=1 nf=1 m=1
XM32 pb nr nc VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=4 nf=1 m=1
XM30 nc nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=1 nf=1 m=1
XM28 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 nf=1 m=1
XM27 g1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 nf=1 m=1
XM3 g2 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=20 nf=1 m=1
XM25 vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=6 w=0.42 nf=1 m=1
XM26a vbp vbp r26_1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM26b r26_1 vbp r26_2 VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM26c r26_2 vbp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XM7 p7 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=360 nf=1 m=1
XM17 d1 vbp p7 VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=16 nf=1 m=1
XM8 p8 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=360 nf=1 m=1
XM18 n1 vbp p8 VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=16 nf=1 m=1
XM19 n1 n1 q9 VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=10 nf=1 m=1
XM9 q9 q9 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=5 nf=1 m=1
XM20 Y n1 q10 VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=10 nf=1 m=1
XM10 q10 q9 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=5 nf=1 m=1
XM11 p11 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=360 nf=1 m=1
XM21 d2 vbp p11 VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=16 nf=1 m=1
XM12 p12 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=360 nf=1 m=1
XM22 n2 vbp p12 VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=16 nf=1 m=1
XM23 n2 n2 q13 VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=10 nf=1 m=1
XM13 q13 q13 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=5 nf=1 m=1
XM24 X n2 q14 VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=10 nf=1 m=1
XM14 q14 q13 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=5 nf=1 m=1
.ends floating_resistor
