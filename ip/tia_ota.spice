.subckt tia_ota vdd vss vcm inn1 inn2 inn3 inn4 o1 o2 o3 o4 vbn vbnc vbp vbpc vbc

* shared tail
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=54 mult=54 $ 54 units, 0.9 uA for each of six input shares, below the 6.6 uA of folding current

* shared half, gate at vcm
* The shared half is two inverting halves in parallel, with a 1:2 mirror to each output.
* Its noise then reaches every output at half the power of an inverting half's own.
XMI0a d0 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ separate instances, so each draws its own mismatch
XMI0b d0 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC0 f0 vbc d0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMP0 f0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=22 mult=22 $ 22 pmos units, 2.2 uA
XMQ0 mir vbpc f0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMR0 mir vbnc s0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMS0 s0 mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ 4 mirror units against 2 in each output

* inverting half 1
* tia_ovr keeps every loop closed under overload, so no input cuts off and moves the
* tail, and the inputs take the size that offset and 1/f noise want.
XMI1 d1 inn1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 for offset and 1/f noise, 0.9 uA in weak inversion
XMC1 f1 vbc d1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input drain held off vdd
XMP1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=11 mult=11 $ 11 pmos units, 1.1 uA at 0.24 V vdsat, about what the fast 1.62 V crossing leaves
XMQ1 o1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 o1 vbnc s1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 s1 mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ 2 long units, 0.2 uA at 0.17 V vdsat for low noise

* inverting half 2
XMI2 d2 inn2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 f2 vbc d2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=11 mult=11
XMQ2 o2 vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 o2 vbnc s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 s2 mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

* inverting half 3
XMI3 d3 inn3 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3 f3 vbc d3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 f3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=11 mult=11
XMQ3 o3 vbpc f3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 o3 vbnc s3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 s3 mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

* inverting half 4
XMI4 d4 inn4 tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 f4 vbc d4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 f4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=11 mult=11
XMQ4 o4 vbpc f4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 o4 vbnc s4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 s4 mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

.ends
