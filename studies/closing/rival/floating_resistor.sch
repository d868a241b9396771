v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor, rival with cascoded mirrors} -1600 -620 0 0 0.6 0.6 {}
T {port pair} -60 80 0 0 0.4 0.4 {}
T {followers for g1} -700 -140 0 0 0.3 0.3 {}
T {followers for g2} 480 -140 0 0 0.3 0.3 {}
T {level shift} -230 -520 0 0 0.3 0.3 {}
T {cascode bias} 90 -520 0 0 0.3 0.3 {}
T {M1 current, sunk from Y} -1600 420 0 0 0.3 0.3 {}
T {M2 current, sunk from X} 900 420 0 0 0.3 0.3 {}
T {PMOS mirrors: wide-swing cascode, gates at vbp} -1600 -540 0 0 0.3 0.3 {}
T {NMOS mirrors: stacked cascode} -1600 60 0 0 0.3 0.3 {}
N -230 -30 -230 -50 {}
N -230 30 -230 50 {}
N -270 0 -290 0 {}
N -230 0 -210 0 {}
N 230 -30 230 -50 {}
N 230 30 230 50 {}
N 270 0 290 0 {}
N 230 0 210 0 {}
N -530 -430 -530 -450 {}
N -530 -370 -530 -350 {}
N -570 -400 -590 -400 {}
N -530 -400 -510 -400 {}
N -530 -270 -530 -290 {}
N -530 -210 -530 -190 {}
N -570 -240 -590 -240 {}
N -530 -240 -510 -240 {}
N 530 -430 530 -450 {}
N 530 -370 530 -350 {}
N 570 -400 590 -400 {}
N 530 -400 510 -400 {}
N 530 -270 530 -290 {}
N 530 -210 530 -190 {}
N 570 -240 590 -240 {}
N 530 -240 510 -240 {}
N -130 -430 -130 -450 {}
N -130 -370 -130 -350 {}
N -170 -400 -190 -400 {}
N -130 -400 -110 -400 {}
N -130 -270 -130 -290 {}
N -130 -210 -130 -190 {}
N -170 -240 -190 -240 {}
N -130 -240 -110 -240 {}
N 130 -430 130 -450 {}
N 130 -370 130 -350 {}
N 170 -400 190 -400 {}
N 130 -400 110 -400 {}
N 130 -270 130 -290 {}
N 130 -210 130 -190 {}
N 170 -240 190 -240 {}
N 130 -240 110 -240 {}
N -1530 -430 -1530 -450 {}
N -1530 -370 -1530 -350 {}
N -1570 -400 -1590 -400 {}
N -1530 -400 -1510 -400 {}
N -1530 -270 -1530 -290 {}
N -1530 -210 -1530 -190 {}
N -1570 -240 -1590 -240 {}
N -1530 -240 -1510 -240 {}
N -1230 -430 -1230 -450 {}
N -1230 -370 -1230 -350 {}
N -1270 -400 -1290 -400 {}
N -1230 -400 -1210 -400 {}
N -1230 -270 -1230 -290 {}
N -1230 -210 -1230 -190 {}
N -1270 -240 -1290 -240 {}
N -1230 -240 -1210 -240 {}
N -1230 130 -1230 110 {}
N -1230 190 -1230 210 {}
N -1270 160 -1290 160 {}
N -1230 160 -1210 160 {}
N -1230 290 -1230 270 {}
N -1230 350 -1230 370 {}
N -1270 320 -1290 320 {}
N -1230 320 -1210 320 {}
N -930 130 -930 110 {}
N -930 190 -930 210 {}
N -970 160 -990 160 {}
N -930 160 -910 160 {}
N -930 290 -930 270 {}
N -930 350 -930 370 {}
N -970 320 -990 320 {}
N -930 320 -910 320 {}
N 1530 -430 1530 -450 {}
N 1530 -370 1530 -350 {}
N 1570 -400 1590 -400 {}
N 1530 -400 1510 -400 {}
N 1530 -270 1530 -290 {}
N 1530 -210 1530 -190 {}
N 1570 -240 1590 -240 {}
N 1530 -240 1510 -240 {}
N 1230 -430 1230 -450 {}
N 1230 -370 1230 -350 {}
N 1270 -400 1290 -400 {}
N 1230 -400 1210 -400 {}
N 1230 -270 1230 -290 {}
N 1230 -210 1230 -190 {}
N 1270 -240 1290 -240 {}
N 1230 -240 1210 -240 {}
N 1230 130 1230 110 {}
N 1230 190 1230 210 {}
N 1270 160 1290 160 {}
N 1230 160 1210 160 {}
N 1230 290 1230 270 {}
N 1230 350 1230 370 {}
N 1270 320 1290 320 {}
N 1230 320 1210 320 {}
N 930 130 930 110 {}
N 930 190 930 210 {}
N 970 160 990 160 {}
N 930 160 910 160 {}
N 930 290 930 270 {}
N 930 350 930 370 {}
N 970 320 990 320 {}
N 930 320 910 320 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 0 0 0 {name=M1
W=3.95
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -230 -50 0 1 {name=l0 sig_type=std_logic lab=d1}
C {lab_pin.sym} -230 50 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -290 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} -210 0 0 1 {name=l3 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 0 0 1 {name=M2
W=3.95
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 230 -50 0 0 {name=l4 sig_type=std_logic lab=d2}
C {lab_pin.sym} 230 50 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 290 0 0 1 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -550 -400 0 0 {name=M5
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -530 -450 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -530 -350 0 1 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} -590 -400 0 0 {name=l10 sig_type=std_logic lab=vcs}
C {lab_pin.sym} -510 -400 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -550 -240 0 0 {name=M6
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -530 -290 0 1 {name=l12 sig_type=std_logic lab=g1}
C {lab_pin.sym} -530 -190 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -590 -240 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} -510 -240 0 1 {name=l15 sig_type=std_logic lab=g1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -400 0 1 {name=M3
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 530 -450 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 -350 0 0 {name=l17 sig_type=std_logic lab=g2}
C {lab_pin.sym} 590 -400 0 1 {name=l18 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 510 -400 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -240 0 1 {name=M4
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 530 -290 0 0 {name=l20 sig_type=std_logic lab=g2}
C {lab_pin.sym} 530 -190 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 -240 0 1 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 510 -240 0 0 {name=l23 sig_type=std_logic lab=g2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 -400 0 0 {name=M15
W=39
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -130 -450 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -350 0 1 {name=l25 sig_type=std_logic lab=vcs}
C {lab_pin.sym} -190 -400 0 0 {name=l26 sig_type=std_logic lab=VC}
C {lab_pin.sym} -110 -400 0 1 {name=l27 sig_type=std_logic lab=vcs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 -240 0 0 {name=M16
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -130 -290 0 1 {name=l28 sig_type=std_logic lab=vcs}
C {lab_pin.sym} -130 -190 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -190 -240 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -110 -240 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -400 0 1 {name=M25
W=1.5
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 130 -450 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -350 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 190 -400 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 110 -400 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 -240 0 1 {name=M26
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 130 -290 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 130 -190 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 190 -240 0 1 {name=l38 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 110 -240 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1550 -400 0 0 {name=M7
W=120
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1530 -450 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1530 -350 0 1 {name=l41 sig_type=std_logic lab=p7}
C {lab_pin.sym} -1590 -400 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} -1510 -400 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1550 -240 0 0 {name=M17
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1530 -290 0 1 {name=l44 sig_type=std_logic lab=p7}
C {lab_pin.sym} -1530 -190 0 1 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} -1590 -240 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1510 -240 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1250 -400 0 0 {name=M8
W=120
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1230 -450 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1230 -350 0 1 {name=l49 sig_type=std_logic lab=p8}
C {lab_pin.sym} -1290 -400 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} -1210 -400 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1250 -240 0 0 {name=M18
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1230 -290 0 1 {name=l52 sig_type=std_logic lab=p8}
C {lab_pin.sym} -1230 -190 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} -1290 -240 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1210 -240 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1250 160 0 0 {name=M19
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1230 110 0 1 {name=l56 sig_type=std_logic lab=n1}
C {lab_pin.sym} -1230 210 0 1 {name=l57 sig_type=std_logic lab=q9}
C {lab_pin.sym} -1290 160 0 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} -1210 160 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1250 320 0 0 {name=M9
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1230 270 0 1 {name=l60 sig_type=std_logic lab=q9}
C {lab_pin.sym} -1230 370 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1290 320 0 0 {name=l62 sig_type=std_logic lab=q9}
C {lab_pin.sym} -1210 320 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -950 160 0 0 {name=M20
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -930 110 0 1 {name=l64 sig_type=std_logic lab=Y}
C {lab_pin.sym} -930 210 0 1 {name=l65 sig_type=std_logic lab=q10}
C {lab_pin.sym} -990 160 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} -910 160 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -950 320 0 0 {name=M10
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -930 270 0 1 {name=l68 sig_type=std_logic lab=q10}
C {lab_pin.sym} -930 370 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -990 320 0 0 {name=l70 sig_type=std_logic lab=q9}
C {lab_pin.sym} -910 320 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 -400 0 1 {name=M11
W=120
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1530 -450 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1530 -350 0 0 {name=l73 sig_type=std_logic lab=p11}
C {lab_pin.sym} 1590 -400 0 1 {name=l74 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1510 -400 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 -240 0 1 {name=M21
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1530 -290 0 0 {name=l76 sig_type=std_logic lab=p11}
C {lab_pin.sym} 1530 -190 0 0 {name=l77 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1590 -240 0 1 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1510 -240 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 -400 0 1 {name=M12
W=120
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1230 -450 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 -350 0 0 {name=l81 sig_type=std_logic lab=p12}
C {lab_pin.sym} 1290 -400 0 1 {name=l82 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1210 -400 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 -240 0 1 {name=M22
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1230 -290 0 0 {name=l84 sig_type=std_logic lab=p12}
C {lab_pin.sym} 1230 -190 0 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1290 -240 0 1 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1210 -240 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 160 0 1 {name=M23
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1230 110 0 0 {name=l88 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1230 210 0 0 {name=l89 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1290 160 0 1 {name=l90 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1210 160 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 320 0 1 {name=M13
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1230 270 0 0 {name=l92 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1230 370 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1290 320 0 1 {name=l94 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1210 320 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 160 0 1 {name=M24
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 930 110 0 0 {name=l96 sig_type=std_logic lab=X}
C {lab_pin.sym} 930 210 0 0 {name=l97 sig_type=std_logic lab=q14}
C {lab_pin.sym} 990 160 0 1 {name=l98 sig_type=std_logic lab=n2}
C {lab_pin.sym} 910 160 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 320 0 1 {name=M14
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 930 270 0 0 {name=l100 sig_type=std_logic lab=q14}
C {lab_pin.sym} 930 370 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 320 0 1 {name=l102 sig_type=std_logic lab=q13}
C {lab_pin.sym} 910 320 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 120 0 1 {name=p0 lab=X}
C {iopin.sym} 300 120 0 0 {name=p1 lab=Y}
C {ipin.sym} -300 -480 0 0 {name=p2 lab=VC}
C {iopin.sym} -1600 -480 0 1 {name=p3 lab=VDD}
C {iopin.sym} -1600 500 0 1 {name=p4 lab=VSS}
