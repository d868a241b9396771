v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor} -1600 -1000 0 0 0.6 0.6 {}
T {port pair} -1600 -860 0 0 0.3 0.3 {}
T {followers} -1040 -860 0 0 0.3 0.3 {}
T {level shift and its bias} -480 -860 0 0 0.3 0.3 {}
T {clamp of the overdrive} 80 -860 0 0 0.3 0.3 {}
T {replica of the follower bias} 640 -860 0 0 0.3 0.3 {}
T {PMOS copies into g1 and g2} 1200 -860 0 0 0.3 0.3 {}
T {cascode bias, independent of VC} -1600 240 0 0 0.3 0.3 {}
T {PMOS mirror of M1, wide-swing cascode} -1040 240 0 0 0.3 0.3 {}
T {NMOS mirror of M1, sunk from Y} -480 240 0 0 0.3 0.3 {}
T {PMOS mirror of M2, wide-swing cascode} 80 240 0 0 0.3 0.3 {}
T {NMOS mirror of M2, sunk from X} 640 240 0 0 0.3 0.3 {}
N -1520 -790 -1520 -810 {}
N -1520 -730 -1520 -710 {}
N -1560 -760 -1580 -760 {}
N -1520 -760 -1500 -760 {}
N -1260 -790 -1260 -810 {}
N -1260 -730 -1260 -710 {}
N -1300 -760 -1320 -760 {}
N -1260 -760 -1240 -760 {}
N -960 -790 -960 -810 {}
N -960 -730 -960 -710 {}
N -1000 -760 -1020 -760 {}
N -960 -760 -940 -760 {}
N -700 -790 -700 -810 {}
N -700 -730 -700 -710 {}
N -740 -760 -760 -760 {}
N -700 -760 -680 -760 {}
N -400 -790 -400 -810 {}
N -400 -730 -400 -710 {}
N -440 -760 -460 -760 {}
N -400 -760 -380 -760 {}
N -140 -790 -140 -810 {}
N -140 -730 -140 -710 {}
N -180 -760 -200 -760 {}
N -140 -760 -120 -760 {}
N -400 -590 -400 -610 {}
N -400 -530 -400 -510 {}
N -440 -560 -460 -560 {}
N -400 -560 -380 -560 {}
N -140 -590 -140 -610 {}
N -140 -530 -140 -510 {}
N -180 -560 -200 -560 {}
N -140 -560 -120 -560 {}
N 160 -790 160 -810 {}
N 160 -730 160 -710 {}
N 120 -760 100 -760 {}
N 160 -760 180 -760 {}
N 420 -790 420 -810 {}
N 420 -730 420 -710 {}
N 380 -760 360 -760 {}
N 420 -760 440 -760 {}
N 160 -590 160 -610 {}
N 160 -530 160 -510 {}
N 120 -560 100 -560 {}
N 160 -560 180 -560 {}
N 420 -590 420 -610 {}
N 420 -530 420 -510 {}
N 380 -560 360 -560 {}
N 420 -560 440 -560 {}
N 160 -390 160 -410 {}
N 160 -330 160 -310 {}
N 120 -360 100 -360 {}
N 160 -360 180 -360 {}
N 720 -790 720 -810 {}
N 720 -730 720 -710 {}
N 680 -760 660 -760 {}
N 720 -760 740 -760 {}
N 980 -790 980 -810 {}
N 980 -730 980 -710 {}
N 940 -760 920 -760 {}
N 980 -760 1000 -760 {}
N 720 -590 720 -610 {}
N 720 -530 720 -510 {}
N 680 -560 660 -560 {}
N 720 -560 740 -560 {}
N 980 -590 980 -610 {}
N 980 -530 980 -510 {}
N 940 -560 920 -560 {}
N 980 -560 1000 -560 {}
N 720 -390 720 -410 {}
N 720 -330 720 -310 {}
N 680 -360 660 -360 {}
N 720 -360 740 -360 {}
N 1280 -790 1280 -810 {}
N 1280 -730 1280 -710 {}
N 1240 -760 1220 -760 {}
N 1280 -760 1300 -760 {}
N 1540 -790 1540 -810 {}
N 1540 -730 1540 -710 {}
N 1500 -760 1480 -760 {}
N 1540 -760 1560 -760 {}
N 1280 -590 1280 -610 {}
N 1280 -530 1280 -510 {}
N 1240 -560 1220 -560 {}
N 1280 -560 1300 -560 {}
N -1520 310 -1520 290 {}
N -1520 370 -1520 390 {}
N -1560 340 -1580 340 {}
N -1520 340 -1500 340 {}
N -1260 310 -1260 290 {}
N -1260 370 -1260 390 {}
N -1300 340 -1320 340 {}
N -1260 340 -1240 340 {}
N -1520 510 -1520 490 {}
N -1520 570 -1520 590 {}
N -1560 540 -1580 540 {}
N -1520 540 -1500 540 {}
N -1260 510 -1260 490 {}
N -1260 570 -1260 590 {}
N -1300 540 -1320 540 {}
N -1260 540 -1240 540 {}
N -960 310 -960 290 {}
N -960 370 -960 390 {}
N -1000 340 -1020 340 {}
N -960 340 -940 340 {}
N -700 310 -700 290 {}
N -700 370 -700 390 {}
N -740 340 -760 340 {}
N -700 340 -680 340 {}
N -960 510 -960 490 {}
N -960 570 -960 590 {}
N -1000 540 -1020 540 {}
N -960 540 -940 540 {}
N -700 510 -700 490 {}
N -700 570 -700 590 {}
N -740 540 -760 540 {}
N -700 540 -680 540 {}
N -400 310 -400 290 {}
N -400 370 -400 390 {}
N -440 340 -460 340 {}
N -400 340 -380 340 {}
N -140 310 -140 290 {}
N -140 370 -140 390 {}
N -180 340 -200 340 {}
N -140 340 -120 340 {}
N -400 510 -400 490 {}
N -400 570 -400 590 {}
N -440 540 -460 540 {}
N -400 540 -380 540 {}
N -140 510 -140 490 {}
N -140 570 -140 590 {}
N -180 540 -200 540 {}
N -140 540 -120 540 {}
N 160 310 160 290 {}
N 160 370 160 390 {}
N 120 340 100 340 {}
N 160 340 180 340 {}
N 420 310 420 290 {}
N 420 370 420 390 {}
N 380 340 360 340 {}
N 420 340 440 340 {}
N 160 510 160 490 {}
N 160 570 160 590 {}
N 120 540 100 540 {}
N 160 540 180 540 {}
N 420 510 420 490 {}
N 420 570 420 590 {}
N 380 540 360 540 {}
N 420 540 440 540 {}
N 720 310 720 290 {}
N 720 370 720 390 {}
N 680 340 660 340 {}
N 720 340 740 340 {}
N 980 310 980 290 {}
N 980 370 980 390 {}
N 940 340 920 340 {}
N 980 340 1000 340 {}
N 720 510 720 490 {}
N 720 570 720 590 {}
N 680 540 660 540 {}
N 720 540 740 540 {}
N 980 510 980 490 {}
N 980 570 980 590 {}
N 940 540 920 540 {}
N 980 540 1000 540 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1540 -760 0 0 {name=M1
W=3.95
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1520 -810 0 1 {name=l0 sig_type=std_logic lab=d1}
C {lab_pin.sym} -1520 -710 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -1580 -760 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} -1500 -760 0 1 {name=l3 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1280 -760 0 0 {name=M2
W=3.95
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1260 -810 0 1 {name=l4 sig_type=std_logic lab=d2}
C {lab_pin.sym} -1260 -710 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} -1320 -760 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} -1240 -760 0 1 {name=l7 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -980 -760 0 0 {name=M6
W=4
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -960 -810 0 1 {name=l8 sig_type=std_logic lab=g1}
C {lab_pin.sym} -960 -710 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1020 -760 0 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} -940 -760 0 1 {name=l11 sig_type=std_logic lab=g1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -720 -760 0 0 {name=M4
W=4
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -700 -810 0 1 {name=l12 sig_type=std_logic lab=g2}
C {lab_pin.sym} -700 -710 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -760 -760 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} -680 -760 0 1 {name=l15 sig_type=std_logic lab=g2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 -760 0 0 {name=M15
W=13
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -400 -810 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -710 0 1 {name=l17 sig_type=std_logic lab=vcs}
C {lab_pin.sym} -460 -760 0 0 {name=l18 sig_type=std_logic lab=VC}
C {lab_pin.sym} -380 -760 0 1 {name=l19 sig_type=std_logic lab=vcs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -760 0 0 {name=M16a
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 -810 0 1 {name=l20 sig_type=std_logic lab=vcs}
C {lab_pin.sym} -140 -710 0 1 {name=l21 sig_type=std_logic lab=s16_1}
C {lab_pin.sym} -200 -760 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -760 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 -560 0 0 {name=M16b
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -400 -610 0 1 {name=l24 sig_type=std_logic lab=s16_1}
C {lab_pin.sym} -400 -510 0 1 {name=l25 sig_type=std_logic lab=s16_2}
C {lab_pin.sym} -460 -560 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -560 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -560 0 0 {name=M16c
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 -610 0 1 {name=l28 sig_type=std_logic lab=s16_2}
C {lab_pin.sym} -140 -510 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -560 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -560 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -760 0 0 {name=M33
W=4
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 -810 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -710 0 1 {name=l33 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 100 -760 0 0 {name=l34 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 180 -760 0 1 {name=l35 sig_type=std_logic lab=vcs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -760 0 0 {name=M34
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -810 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -710 0 1 {name=l37 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 360 -760 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -760 0 1 {name=l39 sig_type=std_logic lab=vcl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -560 0 0 {name=M35a
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 -610 0 1 {name=l40 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 160 -510 0 1 {name=l41 sig_type=std_logic lab=r35_1}
C {lab_pin.sym} 100 -560 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -560 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -560 0 0 {name=M35b
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -610 0 1 {name=l44 sig_type=std_logic lab=r35_1}
C {lab_pin.sym} 420 -510 0 1 {name=l45 sig_type=std_logic lab=r35_2}
C {lab_pin.sym} 360 -560 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 -560 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -360 0 0 {name=M35c
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 -410 0 1 {name=l48 sig_type=std_logic lab=r35_2}
C {lab_pin.sym} 160 -310 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -360 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -360 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -760 0 0 {name=M5
W=4
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -810 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -710 0 1 {name=l53 sig_type=std_logic lab=nr}
C {lab_pin.sym} 660 -760 0 0 {name=l54 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 740 -760 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -760 0 0 {name=M31
W=4
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 -810 0 1 {name=l56 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 -710 0 1 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 -760 0 0 {name=l58 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1000 -760 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -560 0 0 {name=M29
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -610 0 1 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 -510 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -560 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 -560 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -560 0 0 {name=M32
W=4
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 -610 0 1 {name=l64 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 -510 0 1 {name=l65 sig_type=std_logic lab=nc}
C {lab_pin.sym} 920 -560 0 0 {name=l66 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1000 -560 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -360 0 0 {name=M30
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -410 0 1 {name=l68 sig_type=std_logic lab=nc}
C {lab_pin.sym} 720 -310 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -360 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 -360 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -760 0 0 {name=M28
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1280 -810 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -710 0 1 {name=l73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 -760 0 0 {name=l74 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1300 -760 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -760 0 0 {name=M27
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1540 -810 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -710 0 1 {name=l77 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1480 -760 0 0 {name=l78 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1560 -760 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -560 0 0 {name=M3
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1280 -610 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -510 0 1 {name=l81 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1220 -560 0 0 {name=l82 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1300 -560 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1540 340 0 0 {name=M25
W=0.42
L=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1520 290 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1520 390 0 1 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1580 340 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1500 340 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1280 340 0 0 {name=M26a
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1260 290 0 1 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1260 390 0 1 {name=l89 sig_type=std_logic lab=r26_1}
C {lab_pin.sym} -1320 340 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1240 340 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1540 540 0 0 {name=M26b
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1520 490 0 1 {name=l92 sig_type=std_logic lab=r26_1}
C {lab_pin.sym} -1520 590 0 1 {name=l93 sig_type=std_logic lab=r26_2}
C {lab_pin.sym} -1580 540 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1500 540 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1280 540 0 0 {name=M26c
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -1260 490 0 1 {name=l96 sig_type=std_logic lab=r26_2}
C {lab_pin.sym} -1260 590 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1320 540 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1240 540 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -980 340 0 0 {name=M7
W=360
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -960 290 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -960 390 0 1 {name=l101 sig_type=std_logic lab=p7}
C {lab_pin.sym} -1020 340 0 0 {name=l102 sig_type=std_logic lab=d1}
C {lab_pin.sym} -940 340 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -720 340 0 0 {name=M17
W=16
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -700 290 0 1 {name=l104 sig_type=std_logic lab=p7}
C {lab_pin.sym} -700 390 0 1 {name=l105 sig_type=std_logic lab=d1}
C {lab_pin.sym} -760 340 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -680 340 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -980 540 0 0 {name=M8
W=360
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -960 490 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -960 590 0 1 {name=l109 sig_type=std_logic lab=p8}
C {lab_pin.sym} -1020 540 0 0 {name=l110 sig_type=std_logic lab=d1}
C {lab_pin.sym} -940 540 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -720 540 0 0 {name=M18
W=16
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -700 490 0 1 {name=l112 sig_type=std_logic lab=p8}
C {lab_pin.sym} -700 590 0 1 {name=l113 sig_type=std_logic lab=n1}
C {lab_pin.sym} -760 540 0 0 {name=l114 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -680 540 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 340 0 0 {name=M19
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -400 290 0 1 {name=l116 sig_type=std_logic lab=n1}
C {lab_pin.sym} -400 390 0 1 {name=l117 sig_type=std_logic lab=q9}
C {lab_pin.sym} -460 340 0 0 {name=l118 sig_type=std_logic lab=n1}
C {lab_pin.sym} -380 340 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 340 0 0 {name=M9
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 290 0 1 {name=l120 sig_type=std_logic lab=q9}
C {lab_pin.sym} -140 390 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 340 0 0 {name=l122 sig_type=std_logic lab=q9}
C {lab_pin.sym} -120 340 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 540 0 0 {name=M20
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -400 490 0 1 {name=l124 sig_type=std_logic lab=Y}
C {lab_pin.sym} -400 590 0 1 {name=l125 sig_type=std_logic lab=q10}
C {lab_pin.sym} -460 540 0 0 {name=l126 sig_type=std_logic lab=n1}
C {lab_pin.sym} -380 540 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 540 0 0 {name=M10
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 490 0 1 {name=l128 sig_type=std_logic lab=q10}
C {lab_pin.sym} -140 590 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 540 0 0 {name=l130 sig_type=std_logic lab=q9}
C {lab_pin.sym} -120 540 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 340 0 0 {name=M11
W=360
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 290 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 390 0 1 {name=l133 sig_type=std_logic lab=p11}
C {lab_pin.sym} 100 340 0 0 {name=l134 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 340 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 340 0 0 {name=M21
W=16
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 1 {name=l136 sig_type=std_logic lab=p11}
C {lab_pin.sym} 420 390 0 1 {name=l137 sig_type=std_logic lab=d2}
C {lab_pin.sym} 360 340 0 0 {name=l138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 340 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 540 0 0 {name=M12
W=360
L=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 490 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 590 0 1 {name=l141 sig_type=std_logic lab=p12}
C {lab_pin.sym} 100 540 0 0 {name=l142 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 540 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 540 0 0 {name=M22
W=16
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 490 0 1 {name=l144 sig_type=std_logic lab=p12}
C {lab_pin.sym} 420 590 0 1 {name=l145 sig_type=std_logic lab=n2}
C {lab_pin.sym} 360 540 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 540 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 340 0 0 {name=M23
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 290 0 1 {name=l148 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 390 0 1 {name=l149 sig_type=std_logic lab=q13}
C {lab_pin.sym} 660 340 0 0 {name=l150 sig_type=std_logic lab=n2}
C {lab_pin.sym} 740 340 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 340 0 0 {name=M13
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 290 0 1 {name=l152 sig_type=std_logic lab=q13}
C {lab_pin.sym} 980 390 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 340 0 0 {name=l154 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1000 340 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 540 0 0 {name=M24
W=10
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 490 0 1 {name=l156 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 590 0 1 {name=l157 sig_type=std_logic lab=q14}
C {lab_pin.sym} 660 540 0 0 {name=l158 sig_type=std_logic lab=n2}
C {lab_pin.sym} 740 540 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 540 0 0 {name=M14
W=5
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 490 0 1 {name=l160 sig_type=std_logic lab=q14}
C {lab_pin.sym} 980 590 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l162 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1000 540 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {iopin.sym} -1700 -900 0 1 {name=p0 lab=X}
C {iopin.sym} -1700 -870 0 1 {name=p1 lab=Y}
C {ipin.sym} -1700 -840 0 0 {name=p2 lab=VC}
C {iopin.sym} -1700 -810 0 1 {name=p3 lab=VDD}
C {iopin.sym} -1700 -780 0 1 {name=p4 lab=VSS}
