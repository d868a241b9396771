v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor offset testbench} -440 -220 0 0 0.6 0.6 {}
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
* search 0.2 V either side of the corner's nominal setting, since M1 made 20% wider moves it by up to 0.1 V at ss
set setting_window = 0.2
[read_data_nonewline [file dirname [xschem get schname]]/setting.spice]
.endc
)"}
C {code_shown.sym} 480 -100 0 0 {name=measure only_toplevel=false value="* sweep VX - VY over +-0.1 V around zero current at the setting, in each drive
.control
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
  dc vu -0.1 0.1 0.002
  let i_x = -i(ex)
  let i_y = i(ey)
  wrdata offset_\{$drive\}.txt i_x i_y
end
.endc"}
C {code_shown.sym} 480 -360 0 0 {name=nodeset only_toplevel=false value="tcleval([read_data_nonewline [file dirname [xschem get schname]]/nodeset.spice]
)"}
C {code_shown.sym} 480 -460 0 0 {name=window only_toplevel=false value="tcleval([read_data_nonewline [file dirname [xschem get schname]]/window.spice]
)"}
