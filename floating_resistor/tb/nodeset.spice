* Nodeset of the floating resistor's benches, written by floating_resistor/tb/nodeset.py. Do not edit it.
* An initial guess for every DC solution of the benches, which changes no result
.nodeset v(xdut.d1)={-0.96863+0.96471*vdd+2.316*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.52073*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.d2)={-0.99572+0.96417*vdd+2.3089*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.53924*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.g1)={1.0141+0.67085*vdd-0.90733*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.753*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.g2)={1.0625+0.68082*vdd-0.85694*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.66365*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.n1)={2.0789+0.25506*vdd-1.6154*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+1.336*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.n2)={2.2826+0.27076*vdd-1.4825*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+1.1986*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.nb)={0.89175+0.078923*vdd+0.9768*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.89074*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.nc)={0.88974+0.079453*vdd+0.97804*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.88973*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.nr)={2.0131+0.13674*vdd+1.3151*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+1.7175*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.p11)={0.5882+0.7567*vdd-0.23776*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.26026*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.p12)={0.63174+0.74744*vdd-0.27624*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.25362*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.p7)={0.57127+0.7548*vdd-0.23578*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.24706*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.p8)={0.60166+0.74769*vdd-0.26063*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.25002*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.pb)={-1.0155+0.92408*vdd+1.644*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.053*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.q10)={0.92525+0.16834*vdd-0.93118*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.74854*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.q13)={1.062+0.179*vdd-0.8701*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.67262*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.q14)={1.0427+0.18228*vdd-0.84965*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.65405*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.q9)={0.93296+0.16712*vdd-0.93916*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.75609*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.r26_1)={-0.40552+0.23042*vdd+0.722*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.0020324*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.r26_2)={-0.18077+0.10054*vdd+0.31155*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.00035588*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.r35_1)={-0.40609+0.23065*vdd+0.72266*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.0010368*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.r35_2)={-0.18097+0.10062*vdd+0.31176*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+2.2059e-05*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.s16_1)={-0.71969+0.7035*vdd+0.45504*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.72315*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.s16_2)={-0.23307+0.53511*vdd-0.1931*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.61901*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.vbp)={-0.25016+0.64882*vdd+2.1379*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.25724*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.vcl)={-0.61777+0.92085*vdd+0.44276*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.44712*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} v(xdut.vcs)={-1.103+0.83449*vdd+0.93839*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.7971*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5}
