.subckt unit a b vdd vss
XN1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.5 as=0.5 pd=4 ps=4
XP1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.25 as=0.25 pd=2.5 ps=2.5 m=2 mult=2
.ends

.subckt drawn a b vdd vss
XU1 a b vdd vss unit
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 100 fF
XN2 b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1 as=1 pd=6 ps=6
.ends

.subckt sampler a b vdd vss
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=4 l=2.5
XN3 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends

.subckt top a b vdd vss
XD a b vdd vss drawn
XS1 a n1 vdd vss sampler
XS2 a n2 vdd vss sampler
XS3 a n3 vdd vss sampler
XR a b vdd vss unit
Cwire a vss 20f
.ends
