v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor admittance testbench} -440 -220 0 0 0.6 0.6 {}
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
C {vsource.sym} 0 300 0 0 {name=vu value="dc 0 ac 1" savecurrent=false}
N 0 270 0 240 {}
C {lab_pin.sym} 0 240 0 0 {name=l12 sig_type=std_logic lab=u0}
C {vsource.sym} 0 450 0 0 {name=vstep value="dc 0 pulse(0 0.01 1n 1n 1n 1 2)" savecurrent=false}
N 0 420 0 390 {}
C {lab_pin.sym} 0 390 0 0 {name=l30 sig_type=std_logic lab=u}
N 0 480 0 510 {}
C {lab_pin.sym} 0 510 0 0 {name=l31 sig_type=std_logic lab=u0}
C {vsource.sym} 200 450 0 0 {name=vcap value="dc 0 ac 1" savecurrent=false}
N 200 420 200 390 {}
C {lab_pin.sym} 200 390 0 0 {name=l32 sig_type=std_logic lab=cu}
C {gnd.sym} 200 480 0 0 {name=l33 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 450 0 0 {name=cunit model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 400 420 400 390 {}
C {lab_pin.sym} 400 390 0 0 {name=l34 sig_type=std_logic lab=cu}
C {gnd.sym} 400 480 0 0 {name=l35 lab=0}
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
set settings = ( 25 50 100 )
[read_data_nonewline [file dirname [xschem get schname]]/setting.spice]
.endc
)"}
C {code_shown.sym} 480 -100 0 0 {name=measure only_toplevel=false value="* drive X with 1 V of ac and hold Y at VDD/2 at each setting
.control
alterparam hold = 1
reset
foreach target $settings
  let vc_now = \{$sweep_slopes\}.vc_setting_\{$target\}
  alter vvc dc = $&vc_now
  ac dec 40 10 100meg
  let y_x = mag(i(ex)) / mag(v(x))
  let y_y = mag(i(ey)) / mag(v(x))
  wrdata ac_\{$target\}k.txt y_x y_y
end

* measure one MiM unit of the filter's capacitors at this corner
let c_unit = mag(i(vcap)) / (2 * pi * real(frequency))
wrdata ac_cap.txt c_unit

* step X by 10 mV at the 50 kOhm setting, for a second reading of f3dB
* Keep the largest time step at 2 ns: at 10 ns the current drifts by 1% over the
* record at tt and never settles.
let vc_now = \{$sweep_slopes\}.vc_setting_50
alter vvc dc = $&vc_now
tran 2n 50u 0 2n
let v_x = v(x) - v(mid)
let i_x = -i(ex)
let i_y = i(ey)
wrdata ac_step_50k.txt v_x i_x i_y
alterparam hold = 0
reset
.endc"}
C {code_shown.sym} 480 -360 0 0 {name=nodeset only_toplevel=false value="tcleval([read_data_nonewline [file dirname [xschem get schname]]/nodeset.spice]
)"}
