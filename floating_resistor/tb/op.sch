v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor operating-point testbench} -440 -220 0 0 0.6 0.6 {}
C {floating_resistor.sym} 0 0 0 0 {name=xdut}
N -80 0 -160 0 {}
C {lab_pin.sym} -160 0 0 0 {name=l1 sig_type=std_logic lab=vc}
N 80 -30 160 -30 {}
C {lab_pin.sym} 160 -30 0 1 {name=l2 sig_type=std_logic lab=x}
N 80 30 160 30 {}
C {lab_pin.sym} 160 30 0 1 {name=l3 sig_type=std_logic lab=y}
N 0 -80 0 -120 {}
C {lab_pin.sym} 0 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 0 80 0 120 {}
C {gnd.sym} 0 120 0 0 {name=l5 lab=0}
C {vsource.sym} -400 300 0 0 {name=vsup value=\{vdd\} savecurrent=false}
N -400 270 -400 240 {}
C {lab_pin.sym} -400 240 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 330 0 0 {name=l20 lab=0}
C {vsource.sym} -200 300 0 0 {name=vvc value="\{vdd - drop\}" savecurrent=false}
N -200 270 -200 240 {}
C {lab_pin.sym} -200 240 0 0 {name=l11 sig_type=std_logic lab=vc}
C {gnd.sym} -200 330 0 0 {name=l21 lab=0}
C {vsource.sym} 0 300 0 0 {name=vx value="\{vdd/2\}" savecurrent=false}
N 0 270 0 240 {}
C {lab_pin.sym} 0 240 0 0 {name=l12 sig_type=std_logic lab=x}
C {gnd.sym} 0 330 0 0 {name=l22 lab=0}
C {vsource.sym} 200 300 0 0 {name=vy value="\{vdd/2\}" savecurrent=false}
N 200 270 200 240 {}
C {lab_pin.sym} 200 240 0 0 {name=l13 sig_type=std_logic lab=y}
C {gnd.sym} 200 330 0 0 {name=l23 lab=0}
C {code_shown.sym} 480 -260 0 0 {name=control only_toplevel=false value=".param drop=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let m15_vbs_mv = 1000 * @m.xdut.xm15.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let m15_id_ua = 1e6 * @m.xdut.xm15.msky130_fd_pr__nfet_g5v0d10v5[id]
let vc_v = v(vc)
wrdata op_m15.txt vc_v m15_id_ua m15_vbs_mv
.endc"}
