* Test case: the two threshold shifts in the kit's form, among other lines
.param sw_tox_hv_corner = {1.16e-08+corner_factor*0.0}
.param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {0.0+corner_factor*-0.045}
.param sw_u0_sky130_fd_pr__nfet_g5v0d10v5 = {1.0+corner_factor*0.050000000000000044}
.param sw_vth0_sky130_fd_pr__pfet_g5v0d10v5 = {0.01+corner_factor*0.08}
