v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor tuning testbench} -440 -220 0 0 0.6 0.6 {}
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
C {vsource.sym} 0 300 0 0 {name=vx value="\{vdd/2 + (1 + hold) * u / 2\}" savecurrent=false}
N 0 270 0 240 {}
C {lab_pin.sym} 0 240 0 0 {name=l12 sig_type=std_logic lab=x}
C {gnd.sym} 0 330 0 0 {name=l22 lab=0}
C {vsource.sym} 200 300 0 0 {name=vy value="\{vdd/2 - (1 - hold) * u / 2\}" savecurrent=false}
N 200 270 200 240 {}
C {lab_pin.sym} 200 240 0 0 {name=l13 sig_type=std_logic lab=y}
C {gnd.sym} 200 330 0 0 {name=l23 lab=0}
C {code_shown.sym} 480 -260 0 0 {name=control only_toplevel=false value=".param u=0 hold=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd_v = v(vdd)
set vc_top = $&vdd_v
* sweep VC with both ports moved, for the slope and the port currents
alterparam hold = 0
foreach u 0.1 -0.1 0.5 -0.5
  alterparam u = $u
  reset
  dc vvc 0 $vc_top 0.01
  let i_x = -i(vx)
  let i_y = i(vy)
  let i_dd = -i(vsup)
  wrdata tune_balanced_\{$u\}.txt i_x i_y i_dd
end
* sweep again with Y held at VDD/2
alterparam hold = 1
foreach u 0.5 -0.5
  alterparam u = $u
  reset
  dc vvc 0 $vc_top 0.01
  let i_x = -i(vx)
  let i_y = i(vy)
  let i_dd = -i(vsup)
  wrdata tune_y_held_\{$u\}.txt i_x i_y i_dd
end
* and with X held at VDD/2
alterparam hold = -1
foreach u 0.5 -0.5
  alterparam u = $u
  reset
  dc vvc 0 $vc_top 0.01
  let i_x = -i(vx)
  let i_y = i(vy)
  let i_dd = -i(vsup)
  wrdata tune_x_held_\{$u\}.txt i_x i_y i_dd
end
.endc"}
C {code_shown.sym} 480 -360 0 0 {name=nodeset only_toplevel=false value="tcleval([read_data_nonewline [file dirname [xschem get schname]]/nodeset.spice]
)"}
