* Stub floating resistor with ports 5% apart everywhere, written by tests/cases/setting/make_cases.py
.subckt floating_resistor x y vc vdd vss
bx x vss i = (5e-05 - 8.4e-06 * v(vc)) * (v(x) - v(y))
by vss y i = 1.05 * (5e-05 - 8.4e-06 * v(vc)) * (v(x) - v(y))
.ends
