.subckt unit a b vdd vss
XN1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.5 pd=4 ps=4
.ends

.subckt top a b vdd vss
XD a b vdd vss unit
XR a b vdd vss unit
.ends
