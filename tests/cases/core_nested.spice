* schematic core: the inputs sit in an amplifier subcircuit one level down
.subckt amp vdd vss vcm inn1 inn2 inn3 inn4 o1 o2 o3 o4 vbn
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMI0 d0 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
XMI1 d1 inn1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
XMI2 d2 inn2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
XMI3 d3 inn3 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
XMI4 d4 inn4 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
.ends
.subckt integrator sum out ts vss
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
XS2 tee ts sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
.subckt tia_core vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 rst ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4 vbn vbnc vbp vbpc vbc
XOTA vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 vbn amp
XI1 el1 int1 ts1 vss integrator
XI2 el2 int2 ts2 vss integrator
XI3 el3 int3 ts3 vss integrator
XI4 el4 int4 ts4 vss integrator
.ends
