Design failures
===============

Each entry gives what was seen, its cause and the fix. All were met on the schematic
while the first cut was brought up at typical.

OTA held in a dead state after power-up
---------------------------------------

After a supply ramp the four outputs settled near 0.53 V and the shared half's folding
node sat near 20 mV. Every input device carried its whole folding current, the shared
half fed no current to the mirror, and the output sinks were off.

The folding sources (w=24 l=4) were mirrored from a w=3 l=4 diode. The two widths fall
into different model bins, and the ratio came out at 4.8 instead of 8, so the five
folding sources gave 2.4 uA against a 2.5 uA tail. With less folding current than tail
current the state in which every input takes its folding current is stable.

Every mirror in tia_bias and tia_ota is now built from one unit size per type (nfet
w=2 l=4, pfet w=3 l=4), with ratios set by m and mult. The tail (2.5 uA) then stays well
below the folding total (4.0 uA), which rules the dead state out.

Bias block that never started
-----------------------------

With a supply ramp every bias line stayed near its rail. The sink that set vbp was
cascoded from vbnc, and vbnc was fed from a pmos gated by vbp, so each line waited for
the other. The cascodes on the two nmos sinks that make vbp and vbpc were removed.

Operating point failure at the slow corner
------------------------------------------

A weak diode of w=0.42 l=20 gave a singular matrix at its source node in the ss model
and the run stopped. The diode is now l=16 (vbnc) and every w=0.42 device stays at
l <= 19, which the reference needed too.

Electrode node at 11 V at the start of a run
--------------------------------------------

A bench that drove an electrode current from time zero found the summing node at 11 V,
because the operating point has the supply at zero and the T-switch open, and the
current can only flow into a reverse junction. The benches now start their electrode
currents after the first reset has closed the loop.

Sequencer counts that skipped clock edges
-----------------------------------------

On the kit's cell SPICE the window counter lost counts, most often at the step from 7
to 8, where cds falls and four counter bits change together, so one window lasted
86 us. The same gate netlist passes its Icarus testbench. The bench clock had 2 ns
edges, slower than the flops' clock pins are characterised for, and some flops took
the new state of their neighbours in the same edge. Tighter tolerances (reltol = 1e-4,
trtol = 1, chgtol down to 1e-17) and gear integration did not cure it.

With 0.2 ns clock edges every window of the whole macro was exactly 80 us at typical.
The clock input is specified for edges of 1 ns or less. The flops also drive the switch
lines through kit buf_4 cells in dipico_tia rather than directly, because the loaded
flop outputs made the counter fail in a sequencer-only run as well. Every bench with the
sequencer in the run prints the shortest and longest window that it made
(window_min_us and window_max_us), so a lost count shows as a window other than 80 us.

Follower sink and hold node
---------------------------

A single w=10 l=4 follower sink ran 31% above five times the 100 nA unit at the slow
corner, because the wide device falls into another model bin. The sink is now five unit
instances. Without a capacitor on the input plate of the hold capacitor, the plate and
the follower gate floated together once smp opened, which gave a 44 mV pedestal and a
level-dependent gain. A 50 fF plate capacitor to vss fixes both.

Integrator clipped at the fast corner with a low supply
-------------------------------------------------------

int integrates for 90 us, from the reset release to the fall of smp, and started at
vcm. At the fast corner with vdd = 1.62 V (a crossing that the specification's ranges
allow) it had to reach about 1.48 V, and the folding source and its cascode ran out of
room. The linearity bench at that crossing (`signoff sim ... linearity --corner fast
--at vdd=1.62`, schematic) gave 2.43% of full scale, and the gain at
250 pA fell to 2.17 mV/pA from 2.29 mV/pA at 1.98 V.

tia_int now has a 15 fF shift capacitor on the summing node. Its lower plate is held at
vss during the reset and moved to vcm as the reset opens, so the loop starts int 0.3 V
below vcm. The same runs then gave 0.056% of full scale and 2.29 mV/pA.

Previous frame carried into the next through the hold plate
-----------------------------------------------------------

With every victim held constant for three frames, the crosstalk bench (`signoff sim
signoff/dipico_tia.toml crosstalk --corner tt`, schematic) showed that the second frame
after a 200 pA step read 0.34% of the step below the first, in every channel
(memory_pct_ch1 to memory_pct_ch4 of 0.337 to 0.338%). The error was already in int,
not in the hold or the follower.

The hold plate and its 50 fF plate capacitor still held the end level of the last
frame when smp rose, and were tied to int at once. That put a charge of about 54 fF
times the last frame's swing on int. The integrating loop, with its low feedback factor,
had not removed all of it by the clamp release, and the rest decayed during the window.

tia_sh now takes the plate to vcm for about 0.9 us after smp rises and only then
connects it to int, so the charge on int no longer depends on the last frame. The same
bench, with the tighter reltol of the next entry, then gave memory_pct of 0.012% at tt,
0.041% at slow and 0.011% at fast.

Crosstalk pairs that disagreed at slow
--------------------------------------

After the memory fix the crosstalk bench at slow (`signoff sim signoff/dipico_tia.toml
crosstalk --corner slow`, schematic) gave pairs from 0.008 to 0.055%, although the
schematic is symmetrical and the three pairs of each aggressor agreed exactly. Frames 13
and 19, each the third frame after a channel dropped to 25 pA, read 1 mV low on the
channels at 125 pA and 1 mV high on the one at 25 pA. With ngspice's default reltol of
1e-3 a node near 1 V converges only to about 1 mV, and the floating hold nodes keep such
errors.

The benches that read sub-mV differences now set reltol to 1e-4. The same run at slow
then gave pairs from 0.0246 to 0.0253% and took 11% longer.

Supply-rejection figures that depended on the ripple phase
----------------------------------------------------------

The 10 kHz bench read each rippled frame against a ripple-free frame early in the same
run. The four ripple phases gave 0.384 to 0.542 mV at tt and 0.06 to 0.89 mV at slow
(design review, finding R10), where a steady ripple gives one value. The reference frame
started 110 us after the supply ramp, while the nA bias lines were still settling.

Both supply-rejection benches now run a second, ripple-free copy of the analog top
beside the first, from the same bench phases, and read every frame against the same
frame of that copy. `signoff sim signoff/dipico_tia.toml psr_10k --corner CORNER`
(schematic) then gave 0.436 to 0.457 mV at tt, 0.413 to 0.431 mV at slow and 0.451 to
0.461 mV at fast over the four phases.
