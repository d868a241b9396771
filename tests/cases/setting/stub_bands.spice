* Stub floating resistor with G linear in VC and one condition of the count broken in each of four bands, written by tests/cases/setting/make_cases.py
.subckt floating_resistor x y vc vdd vss
bx x vss i = (5e-05 - 8.4e-06 * v(vc)) * (v(x) - v(y))
by vss y i = (5e-05 - 8.4e-06 * v(vc)) * ((v(x) - v(y)) + (v(vc) > 0.495 && v(vc) < 0.995 ? 1 : 0) * 0.03 * ((v(x) - v(y)) - 4 * (v(x) - v(y)) * (v(x) - v(y)) * (v(x) - v(y))) + 0.24 * ((v(vc) > 1.995 && v(vc) < 2.495 ? 1 : 0) * (v(x) - v(vdd) / 2) * (v(vdd) / 2 - v(y)) + (v(vc) > 2.995 && v(vc) < 3.495 ? 1 : 0) * ((v(x) - v(vdd) / 2) - (v(vdd) / 2 - v(y))) * (v(x) - v(vdd) / 2) + (v(vc) > 4.465 && v(vc) < 4.975 ? 1 : 0) * ((v(vdd) / 2 - v(y)) - (v(x) - v(vdd) / 2)) * (v(vdd) / 2 - v(y))))
.ends
