.subckt tia_int sum out vcm rst ts tm vdd vss

* integration and load capacitors
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 $ 39 fF, 1 fF of drawn contact and wiring to out brings it to 40 fF and 1.95 mV/pA, top plate on sum
XCL out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF, about 1.35 pF with the clamped hold and plate capacitors, sets the sampled loop noise

* t-switch
* S1 and S2 answer ts and S3 answers tm, which tia_ovr drives from rst and mid, or from
* its park drive while the channel is overranged. The start-level switches stay on the
* shared rst, because a slow park edge on the shift plate would put 13 fC on sum.
XS1 out ts tee vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 35 kOhm at ss, 1.62 V
XS2 tee ts sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only diffusion on sum, vcm on both sides when open
XS3 tee tm vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains S1 leakage to vcm

* start level
* The shift plate is held at vss during the reset and moved to vcm as the reset opens.
* The charge it puts on the summing node moves out 0.33 V below vcm, so the 94 us
* between the reset and the sample fit under 1.62 V at the fast corner.
XCX sum shift sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72 $ 16.5 fF, 0.8 V x 16.5 / 40 = 0.33 V
XSL shift rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSH shift rst_b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
