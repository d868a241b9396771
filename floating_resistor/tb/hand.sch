v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating resistor hand-equation testbench} -440 -220 0 0 0.6 0.6 {}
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
C {vsource.sym} 0 300 0 0 {name=vx value="dc \{vdd/2 + u/2\} ac 0.5" savecurrent=false}
N 0 270 0 240 {}
C {lab_pin.sym} 0 240 0 0 {name=l12 sig_type=std_logic lab=x}
C {gnd.sym} 0 330 0 0 {name=l22 lab=0}
C {vsource.sym} 200 300 0 0 {name=vy value="dc \{vdd/2 - u/2\} ac 0.5 180" savecurrent=false}
N 200 270 200 240 {}
C {lab_pin.sym} 200 240 0 0 {name=l13 sig_type=std_logic lab=y}
C {gnd.sym} 200 330 0 0 {name=l23 lab=0}
C {code_shown.sym} 480 -260 0 0 {name=control only_toplevel=false value=".param u=0 drop=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd_v = v(vdd)
let vc_low = vdd_v - 2
set vc_top = $&vdd_v
set vc_from = $&vc_low
* sweep the upper 2 V of VC finely, both ports moved by +-0.05 V
foreach u 0.1 -0.1
  alterparam u = $u
  reset
  dc vvc $vc_from $vc_top 0.002
  let i_x = -i(vx)
  let i_y = i(vy)
  wrdata hand_\{$u\}.txt i_x i_y
end
* drive X and Y in antiphase at 1 Hz, VC one drop below VDD
alterparam u = 0
foreach drop 1 0.5 0.25
  alterparam drop = $drop
  reset
  ac lin 1 1 1
  let r_ac = 1 / mag(i(vx))
  wrdata hand_ac_\{$drop\}.txt r_ac
end
.endc"}
C {code_shown.sym} 480 -360 0 0 {name=nodeset only_toplevel=false value="tcleval([read_data_nonewline [file dirname [xschem get schname]]/nodeset.spice]
)"}
