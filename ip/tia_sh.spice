.subckt tia_sh in out vcm smp cds vbsf vdd vss

* clock complements
XNI1 smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one small gate
XPI1 smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one small gate
XNI2 cdsb cds vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one small gate
XPI2 cdsb cds vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one small gate

* rise delay of smp
* A starved pull-down from the follower bias discharges the delay node, about 0.9 us
* at tt. The fall of smp is not delayed, so the window keeps its length.
XNW1 slowb smp starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNW2 starve vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink unit, about 0.1 uA
XPW1 slowb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCW slowb vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF
XND1 late slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1 late slowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND3 later lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 later lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge phase, from the rise of smp until late rises
XNP1 pre smpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP2 pre late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPP1 prestack smpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPP2 pre late prestack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ1 preb smp prestackn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ2 prestackn lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQ1 preb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQ2 preb lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sample phase, from later to the fall of smp
XNT1 trackb smp trackstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT2 trackstack later vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT1 trackb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2 trackb later vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT3 track trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3 track trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sample switch
* Both devices stay at minimum length. Their channel charge lands on the plate as smp
* opens and grows with int's level, so a longer switch would move the gain.
XNS in track plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum charge, passes the reset level
XPS in trackb plate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum charge, passes the top of int

* plate precharge to vcm
* The plate still holds the last frame's level when smp rises. Tied to int at once, it
* gave int a charge in proportion to that level, which the slow integrating loop had
* not removed by the clamp release, so 0.34% of the last frame's change showed in the
* next. Taking the plate to vcm first makes the charge the same in every frame.
XNR plate pre vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR plate preb vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitor, top plate on the follower gate
XCH gate plate sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, k near 0.98

* Once smp opens, the plate and the follower gate float as one island held only by
* this capacitor. Without it the sample switch moves the output by tens of mV, with
* a slope of 15% over the input level, and femtoamperes of leakage show as droop.
* At 50 fF the charge of the opening switch still put -4.3 mV on every reading.
XCP plate vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, also loads int

* clamp to vcm
* In the hold the follower gate rises to about 1.375 V, so at vdd = 1.62 V the pfet is
* held off by only 0.245 V. At l=0.15 its leakage at ff and 70 C drooped the output
* by 0.14 mV over the valid time. The long channel cuts both W/L and DIBL.
XNC gate cds vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, always switches at vcm
XPC gate cdsb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts at slow where the nmos barely does, long for leakage

* follower, body on source in its own p-well
XNF vdd gate out out sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion keeps the sink 0.25 V up at slow

* sink, five bias units for 0.5 uA
XNK1 out vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit; one w=10 device runs 30% high
XNK2 out vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XNK3 out vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XNK4 out vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XNK5 out vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

.ends
