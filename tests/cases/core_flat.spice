* flat core netlist: two input fingers a channel, the reset switch and cint on each summing node
.subckt tia_core vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 rst ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ vbn vbnc vbp vbpc vbc
X0 d1 el1 tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=4
X1 d1 el1 tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=4
X2 d2 el2 tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=4
X3 d2 el2 tail vss
+ sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=4
X4 d3 el3 tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=4
X5 d3 el3 tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=4
X6 d4 el4 tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=4
X7 d4 el4 tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=4
X8 tee1 ts1 el1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 el1 int1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
X10 int4 el1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
C0 el1 vss 1.2f
C1 el2 int1 0.02f
.ends
