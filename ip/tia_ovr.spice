.subckt tia_ovr vdd vss vcm int1 int2 int3 int4 rst mid smp cds ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ over1 over2 over3 over4 vbo

* phase complements
XIR rstb rst vdd vss tia_ovr_inv
XIM midb mid vdd vss tia_ovr_inv
XIC cdsb cds vdd vss tia_ovr_inv
XNW fast smp cdsb vdd vss tia_ovr_nand
XIW window fast vdd vss tia_ovr_inv

* pmos bias
XB1 vpo vbo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2 vpo vpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 nA, the unit of every pmos tail and pump

* high threshold
* vh is taken to vcm during the reset with its plates at vss and vdd. The first plate then
* rises with rstb and the second falls with cds, so vh sits near vcm - 0.011 vdd while the
* clamp holds and near vcm + 0.26 vdd from the clamp release on. A valid int has fallen
* well below vcm by the time cds rises, and one at 2.5 nA climbs back past vcm - 20 mV
* about 4 us after the reset opens, early enough to settle before the clamp release.
XPH1 vh rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH2 vh rstb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCHA vh rstb sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF
XCHB vh cdsb sky130_fd_pr__cap_mim_m3_1 w=6.13 l=6.13 $ 79 fF
XCHS vh vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 120 fF

* low threshold, about 0.18 vdd once the reset opens
XPL vl rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLA vl rstb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF
XCLS vl vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 157 fF

* park start levels
* Each stack copies S1 and S2 twenty times over at about 2 nA, so ts reaches the level
* where the T-switch carries about 0.1 nA. One stack has its source at vcm (int above
* its range), the other on a diode near the low threshold (int below it). A follower
* as large as the upper diode brings ts to that level at once where the supply leaves it
* room. At the slow corner it stops about 0.4 V short, and the pump does the rest. The
* upper diodes are held by capacitors to vdd, not vss. From vss their 2 nA took about
* 250 us to charge them after power-up, and the replica's current into vcm moved with it.
XRH1 rph vpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, about 2 nA
XRH2 gh2 vpo rph vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDH2 gh2 gh2 gh1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH2 gh2 vdd sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF, so a follower that turns on cannot lift its own gate
XDH1 gh1 gh1 th vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ S1 times 20
XDH0 th gh1 vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ S2 times 20
XRL1 rpl vpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRL2 gl2 vpo rpl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDL2 gl2 gl2 gl1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL2 gl2 vdd sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF
XDL1 gl1 gl1 tl vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ S2 times 20
XDL0 tl gl1 gl0 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ S1 times 20
XDLB gl0 gl0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stands in for int at the low threshold

* channels
XC1 vdd vss int1 vh vl rst rstb mid midb window gh2 gl2 vbo vpo ts1 tm1 over1 tia_ovr_channel
XC2 vdd vss int2 vh vl rst rstb mid midb window gh2 gl2 vbo vpo ts2 tm2 over2 tia_ovr_channel
XC3 vdd vss int3 vh vl rst rstb mid midb window gh2 gl2 vbo vpo ts3 tm3 over3 tia_ovr_channel
XC4 vdd vss int4 vh vl rst rstb mid midb window gh2 gl2 vbo vpo ts4 tm4 over4 tia_ovr_channel

.ends

.subckt tia_ovr_channel vdd vss int vh vl rst rstb mid midb window gh2 gl2 vbo vpo ts tm over

* high comparator
XHT hcs vbo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 nA
XHI hx int hcs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHR hd vh hcs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHM hx hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hx rests near vdd and falls to the tail level when int passes vh, so the inverter
* after it is starved and draws current only while the channel is over
XHP hi hx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN hi hx hsv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHS hsv vbo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low comparator, pmos pair in a well of its own
XLT lcs vpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 nA
XLI lx int lcs lcs sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR ld vl lcs lcs sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD ld ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLM lx ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN lob lx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP lob lx lsv vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLS lsv vpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* park flag, armed while mid is high and cleared by the frame reset
* The flag is a charged node, not a latch. Latches of minimum gates flipped by themselves
* in ngspice at time steps near 0.1 us, and the node needs to hold for one frame only.
XG1 hib hi vdd vss tia_ovr_inv
XG2 lo lob vdd vss tia_ovr_inv
XG3 trip hib lob vdd vss tia_ovr_nand
XG4 setb trip mid vdd vss tia_ovr_nand
XQP q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage
XQN q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCQ q vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XG7 qb q vdd vss tia_ovr_inv
XG8 over qb setb vdd vss tia_ovr_nand

* s3 opens as soon as the flag sets
XG9 tm midb q vdd vss tia_ovr_nor

* t-switch gate, full strength in the reset
XTU ts rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD1 ts rstb td vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD2 td qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park drive
* While parked, ts is pumped up only while int is still past its threshold, so S1 and
* S2 come on only as far as the electrode current needs. The pump is fast before the
* clamp release and slow inside the window, where int's slew moves the shared tail.
XG10 pumpb q trip vdd vss tia_ovr_nand
XG11 preh q hi vdd vss tia_ovr_nand
XG12 prel q lo vdd vss tia_ovr_nand
XPE pump pumpb ts vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPF pf window pump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPFS pf vpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ 100 nA, 0.6 V/us
XPS1 ps vpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, about 2.5 nA, 15 mV/us
XPS2 pump vpo ps vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT ts vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF sets the pump's slew
XCC int ts sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, ts follows int by a third while parked
XFH fh preh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFHN fh gh2 ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to its diode
XFL fl prel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFLN fl gl2 ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends

.subckt tia_ovr_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt tia_ovr_nand y a b vdd vss
XNA y a n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt tia_ovr_nor y a b vdd vss
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA y a p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB p b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
