* Stub floating resistor with G linear in VC and I_Y 5% low above 4.765 V, written by tests/cases/setting/make_cases.py
.subckt floating_resistor x y vc vdd vss
bx x vss i = (5e-05 - 8.4e-06 * v(vc)) * (v(x) - v(y))
by vss y i = (1 + (v(vc) > 4.765 ? -0.05 : 0)) * (5e-05 - 8.4e-06 * v(vc)) * (v(x) - v(y))
.ends
