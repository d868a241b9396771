* MiM 2:1 array of 10 x 10 um units in two active rows
* Columns read A B A, so A holds four units and B two. The fourteen dummies
* around them have both plates on BOT; LVS drops a shorted device, so they are
* left out here.
.subckt mim_2to1 TA TB BOT VSS
XA1 TA BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XA2 TA BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XA3 TA BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XA4 TA BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB1 TB BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB2 TB BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
