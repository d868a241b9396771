* Window of the Monte Carlo setting search, written by floating_resistor/tb/window.py. Do not edit it.
* The nominal 50 kOhm setting of each corner, where the search of each sample is centred
bsetting_centre setting_centre 0 v={-0.55157625+1.05647*vdd+1.313838235*sw_vth0_sky130_fd_pr__nfet_g5v0d10v5-0.1217996324*sw_vth0_sky130_fd_pr__pfet_g5v0d10v5-0.00459125*temper}
