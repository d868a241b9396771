* Stub floating resistor with G lowest at VC = 2.4 V, written by tests/cases/setting/make_cases.py
.subckt floating_resistor x y vc vdd vss
bx x vss i = (9e-06 + 5.2e-06 * abs(v(vc) - 2.4)) * (v(x) - v(y))
by vss y i = (9e-06 + 5.2e-06 * abs(v(vc) - 2.4)) * (v(x) - v(y))
.ends
