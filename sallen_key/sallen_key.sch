v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sallen-Key lowpass testbench} -440 -420 0 0 0.6 0.6 {}
T {R1 and R2: two floating resistors on one VC. C1 and C2: 68 and 34 MiM units of 10 x 10 um.
ebuf is the bench's own ideal unity-gain buffer, a voltage-controlled source that is part of no block.
xdut is a third tile, driven as in the tuning testbench, on which the setting search finds VC.
cm1 and cm2 are copies of C1 and C2 at the same bias, each driven alone to measure its capacitance.} -440 -360 0 0 0.3 0.3 {}
C {floating_resistor.sym} 0 0 0 0 {name=xr1}
N -80 0 -160 0 {}
C {lab_pin.sym} -160 0 0 0 {name=l1 sig_type=std_logic lab=vc}
N 80 -30 160 -30 {}
C {lab_pin.sym} 160 -30 0 1 {name=l2 sig_type=std_logic lab=in}
N 80 30 160 30 {}
C {lab_pin.sym} 160 30 0 1 {name=l3 sig_type=std_logic lab=a}
N 0 -80 0 -120 {}
C {lab_pin.sym} 0 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 0 80 0 120 {}
C {gnd.sym} 0 120 0 0 {name=l5 lab=0}
C {floating_resistor.sym} 400 0 0 0 {name=xr2}
N 320 0 240 0 {}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vc}
N 480 -30 560 -30 {}
C {lab_pin.sym} 560 -30 0 1 {name=l7 sig_type=std_logic lab=a}
N 480 30 560 30 {}
C {lab_pin.sym} 560 30 0 1 {name=l8 sig_type=std_logic lab=b}
N 400 -80 400 -120 {}
C {lab_pin.sym} 400 -120 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 400 80 400 120 {}
C {gnd.sym} 400 120 0 0 {name=l10 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=c1 model=cap_mim_m3_1 W=10 L=10 MF=68 spiceprefix=X}
N 700 -30 700 -60 {}
C {lab_pin.sym} 700 -60 0 0 {name=l11 sig_type=std_logic lab=a}
N 700 30 700 60 {}
C {lab_pin.sym} 700 60 0 0 {name=l12 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=c2 model=cap_mim_m3_1 W=10 L=10 MF=34 spiceprefix=X}
N 820 -30 820 -60 {}
C {lab_pin.sym} 820 -60 0 0 {name=l13 sig_type=std_logic lab=b}
N 820 30 820 60 {}
C {gnd.sym} 820 60 0 0 {name=l14 lab=0}
C {vcvs.sym} 1000 0 0 0 {name=ebuf value=1}
N 1000 -30 1000 -60 {}
C {lab_pin.sym} 1000 -60 0 0 {name=l15 sig_type=std_logic lab=out}
N 1000 30 1000 60 {}
C {gnd.sym} 1000 60 0 0 {name=l16 lab=0}
N 960 -20 920 -20 {}
C {lab_pin.sym} 920 -20 0 0 {name=l17 sig_type=std_logic lab=b}
N 960 20 920 20 {}
C {gnd.sym} 920 20 0 0 {name=l18 lab=0}
C {vsource.sym} 0 300 0 0 {name=vin value="dc \{vdd/2\} ac 1" savecurrent=false}
N 0 270 0 240 {}
C {lab_pin.sym} 0 240 0 0 {name=l19 sig_type=std_logic lab=in}
C {gnd.sym} 0 330 0 0 {name=l20 lab=0}
C {isource.sym} 200 300 0 0 {name=itest value=0}
N 200 270 200 240 {}
C {lab_pin.sym} 200 240 0 0 {name=l21 sig_type=std_logic lab=b}
C {gnd.sym} 200 330 0 0 {name=l22 lab=0}
C {vsource.sym} 400 300 0 0 {name=vcap1 value="dc \{vdd/2\} ac 1" savecurrent=false}
N 400 270 400 240 {}
C {lab_pin.sym} 400 240 0 0 {name=l23 sig_type=std_logic lab=c1t}
C {gnd.sym} 400 330 0 0 {name=l24 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 300 0 0 {name=cm1 model=cap_mim_m3_1 W=10 L=10 MF=68 spiceprefix=X}
N 520 270 520 240 {}
C {lab_pin.sym} 520 240 0 0 {name=l25 sig_type=std_logic lab=c1t}
N 520 330 520 360 {}
C {lab_pin.sym} 520 360 0 0 {name=l26 sig_type=std_logic lab=mid}
C {vsource.sym} 700 300 0 0 {name=vcap2 value="dc \{vdd/2\} ac 1" savecurrent=false}
N 700 270 700 240 {}
C {lab_pin.sym} 700 240 0 0 {name=l27 sig_type=std_logic lab=c2t}
C {gnd.sym} 700 330 0 0 {name=l28 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 300 0 0 {name=cm2 model=cap_mim_m3_1 W=10 L=10 MF=34 spiceprefix=X}
N 820 270 820 240 {}
C {lab_pin.sym} 820 240 0 0 {name=l29 sig_type=std_logic lab=c2t}
C {gnd.sym} 820 330 0 0 {name=l30 lab=0}
C {floating_resistor.sym} 0 600 0 0 {name=xdut}
N -80 600 -160 600 {}
C {lab_pin.sym} -160 600 0 0 {name=l31 sig_type=std_logic lab=vc}
N 80 570 160 570 {}
C {lab_pin.sym} 160 570 0 1 {name=l32 sig_type=std_logic lab=x}
N 80 630 160 630 {}
C {lab_pin.sym} 160 630 0 1 {name=l33 sig_type=std_logic lab=y}
N 0 520 0 480 {}
C {lab_pin.sym} 0 480 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 0 680 0 720 {}
C {gnd.sym} 0 720 0 0 {name=l35 lab=0}
C {vsource.sym} -400 900 0 0 {name=vsup value=\{vdd\} savecurrent=false}
N -400 870 -400 840 {}
C {lab_pin.sym} -400 840 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 930 0 0 {name=l37 lab=0}
C {vsource.sym} -200 900 0 0 {name=vvc value=0 savecurrent=false}
N -200 870 -200 840 {}
C {lab_pin.sym} -200 840 0 0 {name=l38 sig_type=std_logic lab=vc}
C {gnd.sym} -200 930 0 0 {name=l39 lab=0}
C {vsource.sym} 0 900 0 0 {name=vu value=0 savecurrent=false}
N 0 870 0 840 {}
C {lab_pin.sym} 0 840 0 0 {name=l40 sig_type=std_logic lab=u}
C {gnd.sym} 0 930 0 0 {name=l41 lab=0}
C {vsource.sym} 200 900 0 0 {name=vmid value=\{vdd/2\} savecurrent=false}
N 200 870 200 840 {}
C {lab_pin.sym} 200 840 0 0 {name=l42 sig_type=std_logic lab=mid}
C {gnd.sym} 200 930 0 0 {name=l43 lab=0}
C {vcvs.sym} 440 900 0 0 {name=ex value="\{(1 + hold) / 2\}"}
N 440 870 440 840 {}
C {lab_pin.sym} 440 840 0 0 {name=l44 sig_type=std_logic lab=x}
N 440 930 440 960 {}
C {lab_pin.sym} 440 960 0 0 {name=l45 sig_type=std_logic lab=mid}
N 400 880 360 880 {}
C {lab_pin.sym} 360 880 0 0 {name=l46 sig_type=std_logic lab=u}
N 400 920 360 920 {}
C {gnd.sym} 360 920 0 0 {name=l47 lab=0}
C {vcvs.sym} 640 900 0 0 {name=ey value="\{(hold - 1) / 2\}"}
N 640 870 640 840 {}
C {lab_pin.sym} 640 840 0 0 {name=l48 sig_type=std_logic lab=y}
N 640 930 640 960 {}
C {lab_pin.sym} 640 960 0 0 {name=l49 sig_type=std_logic lab=mid}
N 600 880 560 880 {}
C {lab_pin.sym} 560 880 0 0 {name=l50 sig_type=std_logic lab=u}
N 600 920 560 920 {}
C {gnd.sym} 560 920 0 0 {name=l51 lab=0}
C {code_shown.sym} 1200 -420 0 0 {name=setting only_toplevel=false value="tcleval(.param hold=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set settings = ( 25 50 100 )
[read_data_nonewline [file dirname [xschem get schname]]/../floating_resistor/tb/setting.spice]
.endc
)"}
C {code_shown.sym} 1200 -200 0 0 {name=measure only_toplevel=false value="* measure R1 and R2 and run the filter at each setting
.control
foreach target $settings
  let vc_now = \{$sweep_slopes\}.vc_setting_\{$target\}
  alter vvc dc = $&vc_now

  * draw about 10 mV across each tile through itest, at minus, zero and plus one step
  let i_step = 0.01 / ($target * 1e3)
  let i_low = -i_step
  dc itest $&i_low $&i_step $&i_step
  let v_in = v(in)
  let v_a = v(a)
  let v_b = v(b)
  let i_in = -i(vin)
  wrdata filter_r_\{$target\}k.txt v_in v_a v_b i_in
  alter itest dc = 0

  * drive the filter and both capacitor copies with 1 V of ac
  ac dec 100 1k 100meg
  let h = mag(v(out)) / mag(v(in))
  let c1 = mag(i(vcap1)) / (2 * pi * real(frequency))
  let c2 = mag(i(vcap2)) / (2 * pi * real(frequency))
  wrdata filter_ac_\{$target\}k.txt h c1 c2
end
.endc"}
C {code_shown.sym} 1200 -560 0 0 {name=nodeset only_toplevel=false value="tcleval([read_data_nonewline [file dirname [xschem get schname]]/../floating_resistor/tb/nodeset.spice]
[string map \{xdut. xr1.\} [read_data_nonewline [file dirname [xschem get schname]]/../floating_resistor/tb/nodeset.spice]]
[string map \{xdut. xr2.\} [read_data_nonewline [file dirname [xschem get schname]]/../floating_resistor/tb/nodeset.spice]]
)"}
