* ABBA nfet pair in its substrate ring
* Two fingers each of A and B share the source S. The dummies at the row ends
* tie gate, source, drain and body to VSS.
.subckt pair_abba_n DA DB GA GB S VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XA2 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB1 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB2 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
