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
C {vsource.sym} -200 300 0 0 {name=vvc value=0 savecurrent=false}
N -200 270 -200 240 {}
C {lab_pin.sym} -200 240 0 0 {name=l11 sig_type=std_logic lab=vc}
C {gnd.sym} -200 330 0 0 {name=l21 lab=0}
C {vsource.sym} 0 300 0 0 {name=vu value=0 savecurrent=false}
N 0 270 0 240 {}
C {lab_pin.sym} 0 240 0 0 {name=l12 sig_type=std_logic lab=u}
C {gnd.sym} 0 330 0 0 {name=l22 lab=0}
C {vsource.sym} 200 300 0 0 {name=vmid value=\{vdd/2\} savecurrent=false}
N 200 270 200 240 {}
C {lab_pin.sym} 200 240 0 0 {name=l13 sig_type=std_logic lab=mid}
C {gnd.sym} 200 330 0 0 {name=l23 lab=0}
C {vcvs.sym} 440 300 0 0 {name=ex value="\{(1 + hold) / 2\}"}
N 440 270 440 240 {}
C {lab_pin.sym} 440 240 0 0 {name=l14 sig_type=std_logic lab=x}
N 440 330 440 360 {}
C {lab_pin.sym} 440 360 0 0 {name=l15 sig_type=std_logic lab=mid}
N 400 280 360 280 {}
C {lab_pin.sym} 360 280 0 0 {name=l16 sig_type=std_logic lab=u}
N 400 320 360 320 {}
C {gnd.sym} 360 320 0 0 {name=l24 lab=0}
C {vcvs.sym} 640 300 0 0 {name=ey value="\{(hold - 1) / 2\}"}
N 640 270 640 240 {}
C {lab_pin.sym} 640 240 0 0 {name=l17 sig_type=std_logic lab=y}
N 640 330 640 360 {}
C {lab_pin.sym} 640 360 0 0 {name=l18 sig_type=std_logic lab=mid}
N 600 280 560 280 {}
C {lab_pin.sym} 560 280 0 0 {name=l19 sig_type=std_logic lab=u}
N 600 320 560 320 {}
C {gnd.sym} 560 320 0 0 {name=l25 lab=0}
C {code_shown.sym} 480 -260 0 0 {name=setting only_toplevel=false value="tcleval(.param hold=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set settings = ( 50 )
[read_data_nonewline [file dirname [xschem get schname]]/setting.spice]
.endc
)"}
C {code_shown.sym} 480 -100 0 0 {name=measure only_toplevel=false value="* M15 at VC = VDD - 0.5 V with both ports at VDD/2
.control
alterparam hold = 0
reset
let vc_m15 = $vc_top - 0.5
alter vvc dc = $&vc_m15
op
let m15_vbs_mv = 1000 * @m.xdut.xm15.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let m15_id_ua = 1e6 * @m.xdut.xm15.msky130_fd_pr__nfet_g5v0d10v5[id]
let vc_v = v(vc)
wrdata op_m15.txt vc_v m15_id_ua m15_vbs_mv

* M1, M2, their mirror chains and the bias copies at the setting with VX - VY at +-0.5 V, in each drive
foreach hold 0 1 -1
  set drive = balanced
  if $hold eq 1
    set drive = y_held
  end
  if $hold eq -1
    set drive = x_held
  end
  alterparam hold = $hold
  reset
  let vc_now = \{$sweep_slopes\}.vc_setting_50
  alter vvc dc = $&vc_now
  foreach u 0.5 -0.5
    alter vu dc = $u
    op
    let m1_vds = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m1_vdsat = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m1_id_ua = 1e6 * @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
    let m2_vds = @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m2_vdsat = @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m2_id_ua = 1e6 * @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
    * read M2's mirror chain
    let m11_vds = @m.xdut.xm11.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m11_vdsat = @m.xdut.xm11.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m21_vds = @m.xdut.xm21.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m21_vdsat = @m.xdut.xm21.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m12_vds = @m.xdut.xm12.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m12_vdsat = @m.xdut.xm12.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m22_vds = @m.xdut.xm22.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m22_vdsat = @m.xdut.xm22.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m23_vds = @m.xdut.xm23.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m23_vdsat = @m.xdut.xm23.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m13_vds = @m.xdut.xm13.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m13_vdsat = @m.xdut.xm13.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m24_vds = @m.xdut.xm24.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m24_vdsat = @m.xdut.xm24.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m14_vds = @m.xdut.xm14.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m14_vdsat = @m.xdut.xm14.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    * read M1's mirror chain
    let m7_vds = @m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m7_vdsat = @m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m17_vds = @m.xdut.xm17.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m17_vdsat = @m.xdut.xm17.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m8_vds = @m.xdut.xm8.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m8_vdsat = @m.xdut.xm8.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m18_vds = @m.xdut.xm18.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m18_vdsat = @m.xdut.xm18.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m19_vds = @m.xdut.xm19.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m19_vdsat = @m.xdut.xm19.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m9_vds = @m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m9_vdsat = @m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m20_vds = @m.xdut.xm20.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m20_vdsat = @m.xdut.xm20.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m10_vds = @m.xdut.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let m10_vdsat = @m.xdut.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    * read the follower bias copies
    let m27_vds = @m.xdut.xm27.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m27_vdsat = @m.xdut.xm27.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let m3_vds = @m.xdut.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let m3_vdsat = @m.xdut.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    wrdata op_\{$drive\}_\{$u\}.txt m1_vds m1_vdsat m1_id_ua m2_vds m2_vdsat m2_id_ua m11_vds m11_vdsat m21_vds m21_vdsat m12_vds m12_vdsat m22_vds m22_vdsat m23_vds m23_vdsat m13_vds m13_vdsat m24_vds m24_vdsat m14_vds m14_vdsat m7_vds m7_vdsat m17_vds m17_vdsat m8_vds m8_vdsat m18_vds m18_vdsat m19_vds m19_vdsat m9_vds m9_vdsat m20_vds m20_vdsat m10_vds m10_vdsat m27_vds m27_vdsat m3_vds m3_vdsat
  end
end
.endc"}
C {code_shown.sym} 480 -360 0 0 {name=nodeset only_toplevel=false value="tcleval([read_data_nonewline [file dirname [xschem get schname]]/nodeset.spice]
)"}
