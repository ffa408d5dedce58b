.subckt tia_bias vdd vss iref vbn vbnc vbp vbpc vbc vbsf vbo

* reference input
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, 100 nA

* folding source gate
XN1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no cascode, it would need vbnc before vbp exists
XP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pmos unit, 1/8 of a folding source, l=12 for 0.24 V vdsat and low noise

* pmos cascode gate
XN2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A vbpc vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two weak units in series, folding node about 0.3 V under vdd
XP2B p2 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos sources for the nmos lines
XP3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3C vbnc vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4C vbc vbpc p4 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 p6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP6C vbn vbpc p6 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos cascode gate
XN3A vbnc vbnc n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two weak units in series, output sinks get 0.25 V
XN3B n3 vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=20 fails to converge at ss

* input cascode gate, two vgs above vss
XN4 vbc vbc n4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 n4 n4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail gate
XN6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own diode keeps the tail gate off the other lines

* follower sink gate
* The sinks take their current through a pmos diode of their own, never from vbp. The
* reset edge moves vbp by about 7 mV, and through it the held outputs moved by up to
* 1 mV for 2 us of their valid time.
XN8 vbpf iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8 vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP5 vbsf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ no cascode, l=12 holds the current against vdd
XN7 vbsf vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* overload detector gate
* A line of its own, so that a comparator that trips kicks no other bias line.
XP9A p9a vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four units in series, about 25 nA
XP9B p9b vbpf p9a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP9C p9c vbpf p9b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP9D vbo vbpf p9c vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN9 vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
