v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor} -880 -420 0 0 0.6 0.6 {}
T {level shift} 40 -290 0 0 0.4 0.4 {}
T {port pair} -60 180 0 0 0.4 0.4 {}
T {follower for g1} -560 -20 0 0 0.3 0.3 {}
T {follower for g2} 440 -20 0 0 0.3 0.3 {}
T {M1 current, sunk from Y} -820 360 0 0 0.3 0.3 {}
T {M2 current, sunk from X} 560 360 0 0 0.3 0.3 {}
N -880 -320 880 -320 {}
N -880 320 880 320 {}
N -160 10 -160 -20 {}
N -160 40 -150 40 {}
N -150 40 -150 100 {}
N -150 100 -160 100 {}
N -160 70 -160 100 {}
N -160 100 -160 140 {}
N -160 140 -220 140 {}
N -380 -150 -380 -320 {}
N -380 -120 -370 -120 {}
N -370 -120 -370 -320 {}
N -420 -120 -460 -120 {}
N -380 -90 -380 -40 {}
N -380 -40 -380 10 {}
N -380 -40 -370 -40 {}
N -380 40 -370 40 {}
N -370 40 -370 -40 {}
N -370 -40 -240 -40 {}
N -240 -40 -240 40 {}
N -240 40 -200 40 {}
N -420 40 -460 40 {}
N -380 70 -380 320 {}
N -780 -270 -780 -320 {}
N -600 -270 -600 -320 {}
N -780 -240 -790 -240 {}
N -790 -240 -790 -320 {}
N -600 -240 -590 -240 {}
N -590 -240 -590 -320 {}
N -740 -240 -690 -240 {}
N -690 -240 -640 -240 {}
N -690 -240 -690 -180 {}
N -690 -180 -600 -180 {}
N -600 -210 -600 -180 {}
N -600 -180 -540 -180 {}
N -780 270 -780 320 {}
N -600 270 -600 320 {}
N -780 240 -790 240 {}
N -790 240 -790 320 {}
N -600 240 -590 240 {}
N -590 240 -590 320 {}
N -740 240 -690 240 {}
N -690 240 -640 240 {}
N -690 240 -690 180 {}
N -690 180 -780 180 {}
N -780 -210 -780 0 {}
N -780 0 -780 180 {}
N -780 180 -780 210 {}
N -600 210 -600 180 {}
N -600 180 -540 180 {}
N 160 10 160 -20 {}
N 160 40 150 40 {}
N 150 40 150 100 {}
N 150 100 160 100 {}
N 160 70 160 100 {}
N 160 100 160 140 {}
N 160 140 220 140 {}
N 380 -150 380 -320 {}
N 380 -120 370 -120 {}
N 370 -120 370 -320 {}
N 420 -120 460 -120 {}
N 380 -90 380 -40 {}
N 380 -40 380 10 {}
N 380 -40 370 -40 {}
N 380 40 370 40 {}
N 370 40 370 -40 {}
N 370 -40 240 -40 {}
N 240 -40 240 40 {}
N 240 40 200 40 {}
N 420 40 460 40 {}
N 380 70 380 320 {}
N 780 -270 780 -320 {}
N 600 -270 600 -320 {}
N 780 -240 790 -240 {}
N 790 -240 790 -320 {}
N 600 -240 590 -240 {}
N 590 -240 590 -320 {}
N 740 -240 690 -240 {}
N 690 -240 640 -240 {}
N 690 -240 690 -180 {}
N 690 -180 600 -180 {}
N 600 -210 600 -180 {}
N 600 -180 540 -180 {}
N 780 270 780 320 {}
N 600 270 600 320 {}
N 780 240 790 240 {}
N 790 240 790 320 {}
N 600 240 590 240 {}
N 590 240 590 320 {}
N 740 240 690 240 {}
N 690 240 640 240 {}
N 690 240 690 180 {}
N 690 180 780 180 {}
N 780 -210 780 0 {}
N 780 0 780 180 {}
N 780 180 780 210 {}
N 600 210 600 180 {}
N 600 180 540 180 {}
N 0 -270 0 -320 {}
N -40 -240 -100 -240 {}
N 0 -210 0 -190 {}
N 0 -240 10 -240 {}
N 10 -240 10 -190 {}
N 10 -190 0 -190 {}
N 0 -190 0 -170 {}
N 10 -190 60 -190 {}
N 0 -110 0 -100 {}
N 0 -100 0 320 {}
N -40 -140 -40 -100 {}
N -40 -100 0 -100 {}
N 0 -140 120 -140 {}
C {iopin.sym} -220 140 0 1 {name=p0 lab=X}
C {iopin.sym} 220 140 0 0 {name=p1 lab=Y}
C {ipin.sym} -100 -240 0 0 {name=p2 lab=VC}
C {iopin.sym} -880 -320 0 1 {name=p3 lab=VDD}
C {iopin.sym} -880 320 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -180 40 0 0 {name=M1
W=3.95
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 40 0 1 {name=M2
W=3.95
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -120 0 1 {name=M3
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 40 0 1 {name=M4
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -120 0 0 {name=M5
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 40 0 0 {name=M6
W=2
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -620 -240 0 0 {name=M7
W=30
L=18
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -760 -240 0 1 {name=M8
W=30
L=18
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -760 240 0 1 {name=M9
W=1.15
L=18
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 240 0 0 {name=M10
W=1.15
L=18
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -240 0 1 {name=M11
W=30
L=18
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -240 0 0 {name=M12
W=30
L=18
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 240 0 0 {name=M13
W=1.15
L=18
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 240 0 1 {name=M14
W=1.15
L=18
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -240 0 0 {name=M15
W=39
L=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -140 0 0 {name=M16
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -160 -20 0 0 {name=l6 sig_type=std_logic lab=d1}
C {lab_pin.sym} -460 -120 0 0 {name=l9 sig_type=std_logic lab=vcs}
C {lab_pin.sym} -240 -40 0 0 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} -460 40 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} -540 -180 0 1 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} -780 0 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} -540 180 0 1 {name=l18 sig_type=std_logic lab=Y}
C {lab_pin.sym} 160 -20 0 1 {name=l26 sig_type=std_logic lab=d2}
C {lab_pin.sym} 460 -120 0 1 {name=l27 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 240 -40 0 1 {name=l28 sig_type=std_logic lab=g2}
C {lab_pin.sym} 460 40 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 -180 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 0 0 1 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 180 0 0 {name=l32 sig_type=std_logic lab=X}
C {lab_pin.sym} 60 -190 0 1 {name=l34 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 120 -140 0 1 {name=l36 sig_type=std_logic lab=VDD}
