* Stub floating resistor with R clamped flat at 30 kOhm below the linear G, written by tests/cases/setting/make_cases.py
.subckt floating_resistor x y vc vdd vss
bx x vss i = min(5e-05 - 8.4e-06 * v(vc), (1 - 1e-09 * v(vc)) / 30000) * (v(x) - v(y))
by vss y i = min(5e-05 - 8.4e-06 * v(vc), (1 - 1e-09 * v(vc)) / 30000) * (v(x) - v(y))
.ends
