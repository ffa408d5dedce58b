Design failures
===============

Each entry gives what was seen, its cause and the fix, with the run that showed it and
whether it came from the schematic or the extracted core.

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

Summing node coupled to its own output through the capacitor contact
--------------------------------------------------------------------

The first extraction of the drawn core (`signoff extract signoff/tia_core.toml
tia_core`) put 2.48 fF from each el net to its own int net, 6% of Cint, which would
lower the gain of the extracted core by the same amount. The kit's cap_mim_m3_1 cell
covers the whole plate with its metal4 contact, and Magic counts metal4 over the metal3
bottom plate (84 aF/um2 and fringe) although capm lies between them. The capacitors are
now drawn with a narrow top contact (ccov 10 for Cint and the start-level capacitor,
ccov 3 for C_L), and the metal4 run to the top plates stays 1.3 um clear of the bottom
plate. That leaves 1.03 fF, of which 0.73 fF belongs to the lone Cint cell. With the
faster loop's device list (54 tail units, 11 folding units a half),
`signoff sim signoff/dipico_tia.toml gain --corner tt` gives 1.902 mV/pA on the
extracted core (tia_core listed with its layout) against 1.951 mV/pA with
`--schematic`, so Cint is now drawn at w=l=4.27 (39 fF)
in place of 4.33, and the same run on the extracted core gives 1.953 mV/pA.

Summing node beside the next channel's lines
--------------------------------------------

In the same extraction el2 to el4 each had 0.023 to 0.027 fF to the int net of the
channel on their left, and about 0.025 fF to its shift line and 0.028 fF to vdd. The
integrator's local lines ran to the edge of their column, 2.3 um from the next
channel's summing-node riser. Each line now ends at its own riser, a vss-tied metal2
shield stands in every gap between columns, and each summing line spans only its own
gates and column. Every coupling from an el net to another channel's int net is now
below 0.0001 fF.

Mirror rows joined through their shared lines
---------------------------------------------

The first match of the layout drawn for the doubled shared half failed ("nfet_01v8: 43 in
the layout, 45 in the schematic"), with three mirror drain nets where five were
expected. With the mirror units in two rows, the drains of the upper row took the
nearest line of their net below the row, which was the lower row's own s line, so
risers of different halves landed on one line. Lines that serve only the row below
them are now kept apart from those of the row above, in the mirror rows and between
the output cascodes, and both rows reach the other half of the net through its trunk.

Outputs coupled through the array lines
---------------------------------------

The first extraction of the core with the doubled shared half put 37 fF between int1
and int2, 38 fF between int3 and int4, 21 fF between int2 and int3, 22 fF from int1 to
the mirror gate line and 4.5 fF from int4 to vcm. The crosstalk bench on the extracted
core (`signoff sim signoff/dipico_tia.toml crosstalk`, tia_core listed with its layout)
gave 0.511% at slow, over the 0.5% limit, against 0.460% with `--schematic`. The four
int lines of the output-cascode zone ran side by side across the whole core, the
load-capacitor straps ran bare above the array lines, and the top feeder ran beside
the vcm line. The vss shields planned between the int lines were at first left
undrawn inside the core, because only the trunk extensions of full-width lines were
painted.

The int lines now alternate with vss shields at a 1.0 um pitch and span only their
hooks, the mirror row under the output cascodes holds halves 1 to 4 from left to
right so that each int line takes the short way to its trunk, the metal3 sheet under
C_L also runs under the straps, and vss lines separate the feeders, the vcm line and
the int trunks. The summing lines moved to a 1.4 um pitch. The largest int-to-int
coupling is now 3.0 fF, int to the mirror gate line 1.2 fF and int to vcm 0.29 fF, and
the same bench gives 0.420% at slow (schematic 0.460%) and 0.408% at tt (schematic
0.241%).

At tt the worst pair is channel 3 in channel 4's frames, and it moves with the slow
settling of the bias lines after power-up rather than with coupling. In a scratch copy
of the bench that waits three more frames before the first step, the extracted core
gives 0.322% (channel 1 in channel 2's frames) and the schematic 0.252%. What remains
is the frame-to-frame memory of R14, which the extra load on int and el lengthens.
With the faster loop's device list the extracted core gives 0.105% at tt and 0.250%
at slow in the same bench.

Every crosstalk figure of this note comes from the first cut's crosstalk bench, whose
victims had been stepped just before their aggressor's frames (design review, R9). The
bench of this version holds every victim constant for three frames and gives 0.044% at
tt, 0.012% at slow and 0.056% at fast on the extracted core.

Supply rejection lost to a slower loop
--------------------------------------

The 1.26 pF load capacitor that lowers the integrator noise lengthened the loop time
constant from 2.3 us to 4.0 us at the slow corner (noise bench, ``tau_us``). The
10 kHz supply-rejection bench at slow with ripple phase 270 then gave 1.31 mV against
the 1 mV limit, where the previous schematic gave 0.89 mV (``signoff sim
signoff/dipico_tia.toml psr_10k --corner slow --at ripple_phase=270``). The likely cause
is the ripple that the summing node holds when the reset opens. It settles with the loop
time constant, and at 4 us about a tenth of it (exp(-9/4)) still moves int after the
clamp releases.

The input devices now carry 0.9 uA in place of 0.6 uA (54 tail units and 11 folding
units in each half), which brings the time constant to 2.9 us at slow. The same run
then gave 0.82 mV. A time constant of 2.6 us (1.0 uA inputs) gave 0.86 mV, so the
figure is not monotonic in the current at this resolution.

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

Folding nodes loaded by the array lines
---------------------------------------

On the extracted core the reset-state phase margin was 64.4 degrees at tt and 59.6
degrees at slow (`signoff sim signoff/tia_core.toml core --corner slow`, row
core_stability, at least 60), where the schematic gives 76 degrees at tt. The folding
nodes xota_f0 to xota_f4 each carried 166 to 196 fF of extracted wiring capacitance,
61 to 67 fF of it to each neighbouring folding node. The folding units of every half were
spread along each of the six pmos rows, so the five folding lines ran side by side under
every row and on to their trunks. With 0.2 uA in the output branch the pole of the
cascode's source then falls near the reset-state crossover.

The folding units now stand in columns. Each inverting half has one column on either
side of the centre, and the shared half holds the four central columns, so every half has
units in every row and its centroid on the centre line of the array. Eleven units fill
twelve places, so each inverting half has one tied-off place in the top row (alternately
left and right) and is off centre by one unit. The drains of a column share one metal2
riser down to the line of its pmos cascode, and the rows carry only vbp and vdd. The five
folding lines of that zone are on a 1.8 um pitch, with the shared half's line farthest
from the vss sheet under C_L, and the nmos cascodes sit on the input drains nearest the
trunks. The core is 26 um wider and 14 um lower, and its area (tia_core.area_um2 in
`signoff run signoff/tia_core.toml`) grew from 29636 to 30665 um2. The total wiring
capacitance fell from 3403 to 2896 fF.

The figures below are the sums of the C cards per net in the extracted netlist
(`signoff extract signoff/tia_core.toml tia_core`), before and after the change.

============  ==========  =========
Net           Before, fF  After, fF
============  ==========  =========
xota_f0       196.5       56.5
xota_f1       180.9       49.4
xota_f2       175.5       51.7
xota_f3       169.8       53.1
xota_f4       166.1       52.1
xota_mir      151.7       158.8
int1          71.0        79.5
int2          85.0        94.5
int3          81.4        91.2
int4          75.0        84.9
el1           30.6        30.6
el2           28.6        28.6
el3           23.9        23.9
el4           20.1        20.1
============  ==========  =========

The int nets gained 8 to 10 fF because their lines in the output-cascode zone and their
straps reach the wider core's trunks. The largest int-to-int coupling rose from 3.3 fF
(int3 to int4) to 3.8 fF, and every el net still has less than 0.0001 fF to another
channel's int net. The layout fault (tests/faults/layout_unshielded_sum.patch) still
adds 0.70 fF from int1 to el2. With this core extracted and the other blocks as
schematics, `signoff sim signoff/dipico_tia.toml crosstalk --corner slow` gives 0.0136%
(worst_pct). Folding trunks on a 1.6 um pitch took xota_f0 to 52.9 fF
but raised int3 to int4 to 4.5 fF, so the trunks keep the common pitch. On the extracted
core `signoff sim signoff/tia_core.toml core` now gives the following reset-state
margins (the integrating states stay above 89 degrees).

======  ==========================
Corner  Smallest reset margin, deg
======  ==========================
tt      72.84
slow    66.94
fast    72.33
======  ==========================

The mirror node xota_mir was left as drawn and still has 128 fF to vss.

Supply-rejection reference under mismatch
-----------------------------------------

The supply-rejection benches read every frame against a ripple-free copy of the analog
top in the same deck. Over 10 mismatch samples at tt (`make mismatch`, extracted core)
psr_10k gave 2.9 to 25.9 mV, because each copy draws its own mismatch and the reading
holds the difference of their offsets. The nominal runs are not affected, since both
copies are then equal. The fix, a reference transient of the same sample with the
ripple at zero, is not made yet and is listed in signoff/pending.

Supply-rejection frames set by the solver tolerance
---------------------------------------------------

The four 10 kHz runs spread by 12.5% at fast, and the ripple-free copy, which was the
same circuit in every run, drifted by 0.055 to 0.240 mV from run to run. A one-copy
variant of psr_10k with a 1 us maximum step, the supply ramp and the default options
(tt, ripple phase 0 held in every frame) showed the cause. Its ripple-free steps in
frames 2 to 7 agreed within 0.05 mV except frame 5, which was 0.37 mV lower, and frame 1
stood 1.35 mV above them. The shifts jumped with them (-1.91 mV in frame 1 and +0.69 mV
in frame 5, against -0.37 mV in the others). At the default reltol of 1e-3 a node
converges only to about 0.8 mV, and the hold capacitor keeps whatever the last time
point gave it. A chgtol of 1e-19 C brought the jumps down to about 0.05 mV, still a
tenth of the figure.

At reltol 1e-4 a supply ramp takes minutes. Both supply-rejection benches now start at
vdd from an operating point and run at reltol 1e-4. Their ripple-free run then moves by
0.013 mV from frame 1 to frame 2, and later frames agree within 0.001 mV except single
frames that are off by up to 0.01 mV.

A frame also keeps part of the ripple response of the frame before it. With the ripple
rising during frame 0, frame 1 read 0.382 mV at ripple phase 90, where frames 2 and 3
read 0.288 and 0.290 mV. When the phase was stepped inside one run, the frame after
each step was off in the same way, by up to 0.09 mV. psr_10k therefore simulates each
of its four phases as a transient of its own and reads frame 2, against frame 2 of a
ripple-free transient of the same parsed circuit. Three phases 120 degrees apart were
tried first and gave 0.514 mV from phase 0 and 0.468 mV from phase 90 at tt. The shift
holds a second harmonic of about 0.03 mV, which three phases fold into the fitted
sinusoid. Four phases 90 degrees apart keep it out of the fit.

With these changes `signoff sim signoff/dipico_tia.toml psr_10k --corner CORNER -j 2`
(extracted core) gives 0.494 to 0.496 mV at tt, 0.476 mV at slow and 0.525 to 0.527 mV
at fast over the four runs, which agree within 0.4%. With the maximum step halved to 0.5
us the tt figure at phase 0 moves from 0.494 to 0.495 mV, although single shifts move by
up to 0.022 mV, mostly into the phase-independent part. psr_1k reads frames 2 to 7,
because its frame 1 still carries the start of the ripple. A version that read frames 1
to 6 gave 0.180 mV in frame 1 at tt, where the fit through frames 2 to 7 gives 0.107 mV.
At fast the ripple-free run of psr_1k steps by 0.32 mV in frame 7 (drift_mv 0.330). The
rippled run steps with it, so the shifts still follow the fit within 0.022 mV. The cause
of that step is not known.

Sequencer at 1 ns clock edges
-----------------------------

The datasheet gave the clock input edges of 1 ns or less, while the frame bench ran 0.2
ns. A copy of the frame bench with 1 ns clock edges was run with `signoff sim` at each
corner (extracted core, the sequencer from its gate netlist). At tt and fast the sequencer dropped the cds pulse of frame 2 (the third fall of
cds was not found, and window_max_us read 180), although the gains and error_pct held
(1.56% at tt). At slow every window read 80.000 us, and the run took 13379 time steps
against 16273 with 0.2 ns edges. A second copy with 2 ns edges through a clkbuf_4 in
front of clk also failed, with windows of -14 and 86 us at tt and fast, so a sharper
edge at the flops' clock pins alone does not mend it. The cause was not traced. The
datasheet now gives 0.2 ns, the edge that the frame bench runs, until the sequencer's
netlist comes from the stock flow with its clock tree and the frame bench passes with
slower edges.

Hold droop at the fast corner with a low supply
-----------------------------------------------

At the fast corner with vdd = 1.62 V the sh bench read 1.79 mV of droop on its top
frame, against 0.011 and 0.007 mV on its other two frames. That bench held the plate
at 1.40 V, 0.24 V above the highest level that int reaches in the macro (1.16 V), so
the precharge and sample pfets were held off by only 0.22 V as well. The bench now
ramps int from the start level (0.47 V) to 0.70, 0.93 and 1.16 V, each ramp from the
reset release to the fall of smp as in the macro, and reads the droop over the
output's valid time, +102.5 to +108.5 us. On the first clamp its top frame then drooped
by 0.138 mV, over the 0.1 mV allowed.

In that frame the follower gate floats at 1.380 V, so the clamp pfet XPC, with its gate
at vdd, is held off by only 0.24 V. A one-device operating point at the same corner,
source at 1.375 V and drain at vcm, gave 0.709 pA through the minimum-length pfet. The
follower gate sees about 40 fF at fast, mostly the hold capacitor in series with the
plate capacitor, so that current alone gives about 0.1 mV in 6 us.

XPC is now l=0.5, which cuts W/L by 3.3 and lowers DIBL. The same operating point gives
0.066 pA of the opposite sign, into the gate node, so the channel no longer dominates.
The sample switch keeps its minimum length, because its charge injection grows with
int's level and would move the gain. The precharge pair is held off by 0.46 V at the
top level and was left as it was. The figures below come from `signoff sim
signoff/dipico_tia.toml sh --corner CORNER` (with `--at vdd=1.62` for the last row),
with tia_sh as a schematic, and give droop_mv, the largest magnitude over the four
levels.

==================  ================  ===============
Corner              l=0.15, mV        l=0.5, mV
==================  ================  ===============
tt                  0.0029            0.0029
slow                0.0002            0.0002
fast                0.0205            0.0203
fast, vdd = 1.62 V  0.1378            0.0096
==================  ================  ===============

At the fast 1.62 V crossing the top frame now droops by 0.0032 mV, and the largest
figure is the flat frame's. A scratch copy of the bench at reltol 1e-5 gave 0.0097 mV
there. The hold and follower gain of the top ramp (gain) moved from 0.9799 to 0.9794 at
fast and by less than 0.0002 elsewhere. With the extracted core, `signoff sim
signoff/dipico_tia.toml gain --corner CORNER` gives the same min_mv_pa and max_mv_pa
within 0.0002 mV/pA at tt, slow and fast (2.2840 to 2.2842 mV/pA at fast), and
zero_max_mv moves from 7.15 to 7.27 mV at fast, from 8.34 to 8.20 mV at slow and from
6.49 to 6.54 mV at tt.

Overranged channel that moved the others through the shared tail
------------------------------------------------------------------

With channel 1 at 2.5 nA, int1 reaches its rail early in the window and el1 then falls
at about 2 mV/us, so the first input turns off. Its share of the fixed tail moves to
the other five shares, and the tail node falls by about 7 mV (n Ut ln 1.2 in weak
inversion). Each live input keeps its gate at vcm, so the gate charge that follows
the tail is taken out of its own Cint. On the extracted core with 10 um by 4 um input
devices the other channels read 9.3% high in that frame at tt (the overrange bench,
`signoff sim signoff/dipico_tia.toml overrange --corner tt`). The plan had put this
down to the shared mirror starving, but 44 and 40 tail units left the figure at 8.1%
on the schematic (`signoff sim ... overrange --corner tt --schematic` on scratch
copies), while two channels at 2.5 nA improved from 66% to 19%.

A tail regulated from the shared mirror (four tail units with their gates on mir)
held the tail node within about 1 mV and gave 1.17% at tt on the schematic, but it
also removed the mirror's boost that pulls an overranged int back down during the
reset, and channel 1 read -103% in the next frame, stuck at its bottom rail. That
scratch copy was not kept.

The input devices are now 4 um by 1.5 um, with the same W/L and so the same
transconductance, which leaves far less gate charge to move. On the schematic 5 um by
2 um gave 0.50% at tt and 1.42% at fast, 5 um by 1.5 um 0.53% at fast and 4 um by 1.5 um
0.16% at fast. The clean-clone run of 9654812, with the changes of the next two notes,
gives 0.075% at tt, 0.11% at slow and 0.65% at fast on the extracted core. The cost is
about 2.6 times the offset spread (1.92 to 2.00 mV sigma at tt) and more 1/f noise
(below).

Summing nodes coupled through neighbouring input pairs
--------------------------------------------------------

The first extraction after the input devices were shortened gave 1.50% at fast for
the overrange case above, against 0.53% on the schematic. el1 and el2 had 0.52 fF
between them and el3 and el4 0.67 fF, where every other pair had about 0.15 fF. In
normal operation every electrode sits at vcm and this coupling does nothing, but the
overranged electrode falls by about 0.15 V, and 0.5 fF then puts about 2 mV on the
neighbour's int. The input row placed channels 1 and 2, and 3 and 4, side by side. A
dummy pair on the tail (gate, drain and source on tail) now separates every two
channels in the row, D 1 x 2 SS 3 x 4 4 x 3 SS 2 x 1 D, which takes el1 to el2 to 0.23 fF
and el3 to el4 to 0.31 fF. The rest of the excess over 0.15 fF was not traced.

Sample-switch charge on every reading
-------------------------------------

After the later clamp release the zero-current frame still read -6.4 mV at tt on the
extracted core. A waveform run (a scratch copy of the gain bench at tt, saving int1,
the plate and the follower gate) split it into 1.7 mV of settling left at the clamp
release and -4.3 mV from the sample switch opening onto the 54 fF plate node at the
fall of smp. The plate capacitor is now 150 fF, which takes that step to -1.6 mV.

Slow settling and recovery with the larger plate
------------------------------------------------

With 150 fF on the plate the plate's join to int is larger and the loop slower, and
on the extracted core the zero-current frame read -4.2 mV at tt and -6.5 mV at slow
(the gain bench). At slow the frame after one 2.5 nA frame also read -79% on channel
1 (the overrange bench). At 1.62 V the T-switch's nmos devices pass int's rail only
weakly, the reset loop had to pull C_L down from about 1.5 V through the output sink,
and el1 was still 34 mV above vcm when the reset opened, so int1 went to its bottom
rail for the whole frame. C_L is now 1.0 pF in place of 1.26 pF. With the 5 um by
1.5 um inputs of that step the same runs gave 3.3 mV at tt and 3.6 mV at slow for the
zero-current frame, 0.16% at slow for the frame after the overranged one, and a noise
estimate of 0.76 pA at tt (`signoff sim signoff/dipico_tia.toml noise --corner tt`,
extracted core). The overrange case then still read 1.03% at fast, so the inputs went
to the 4 um by 1.5 um that were kept, and the clean-clone run of 9654812 gives 3.48 mV
(tt) and 4.25 mV (slow) for the zero-current frame, 0.65% at fast for the overrange case
and 0.83 pA for the noise estimate at tt.

Follower gate without a level in the noise bench
------------------------------------------------

At the crossing fast_low_supply (ff, 1.62 V, 70 C) the noise bench gave 1.073 pA, over
the 1 pA limit, with k_asf 0.108 and k_hold 0.906 where 0.97 and 0.98 were expected
(`signoff sim benches/crossings.toml noise --corner fast_low_supply`, extracted core,
the other blocks as schematics). The follower term alone read 0.906 pA, because the gain
that refers it to the input had fallen to 0.259 mV/pA.

In the integrating state of the bench the clamp is open, and the follower gate has no
dc path. Its operating point is then set by junction leakage and gmin. At that crossing
it settled at 0.364 V, which left the follower off and out1 at 6 mV with the sink in
triode. At tt it settled at 0.871 V and at slow at 0.810 V, so the figures there were
close to the circuit's.

Each follower gate now has a noiseless resistor to vcm (1 MOhm, noisy=0) whose ac value
is 1e18 Ohm. The operating point puts the gate at vcm, the level that the clamp leaves
at the release, and the ac and noise runs still see the gate open. The resistor reaches
the gate by its flattened name (xsh1.gate), which was checked on a copy of the run deck
at the crossing: tied to 0.7 V in place of vcm, it moved out1 from 0.347 to 0.248 V.
Without the ac value the same copy at tt gave k_hold 0.0127 at 10 kHz. The bench prints
the gate's operating point as ``gate_v`` and fails when it is more than 1 mV from vcm
(a copy with the gate tied to 0.79 V stopped with noise.gate_level = failed). The
product netlists are unchanged.

That command and `signoff sim signoff/dipico_tia.toml noise --corner CORNER` at tt and
slow gave these terms before and after the change.

=====================  =========  =========  =========  =========  =========  =========
Figure                 tt before  tt after   slow       slow       crossing   crossing
                                             before     after      before     after
=====================  =========  =========  =========  =========  =========  =========
gate_v, V              (0.871)    0.8        (0.810)    0.8        (0.364)    0.8
k_hold                 0.98402    0.98398    0.98604    0.98603    0.90561    0.98133
k_asf                  0.97227    0.97188    0.97373    0.97364    0.10784    0.96881
gain_mv_pa             1.9907     1.9899     1.7136     1.7134     0.25912    2.3277
csum_pf                1.2274     1.2274     1.2290     1.2290     1.2284     1.2285
tau_us                 2.6923     2.6923     3.2704     3.2704     2.5902     2.5625
v_release_uv           704.15     704.15     570.04     570.04     871.55     871.55
v_sample_uv            727.08     727.08     590.24     590.24     894.44     897.96
v_follower_uv          154.41     154.41     162.61     162.61     166.07     166.07
loop_pa                0.49435    0.49435    0.46628    0.46628    0.51977    0.52082
ktc_clamp_pa           0.070304   0.070304   0.073201   0.073201   0.068552   0.068552
ktc_sample_pa          0.13632    0.13631    0.14122    0.14122    0.11763    0.13345
inband_pa              0.20044    0.20044    0.20436    0.20436    0.20247    0.20247
follower_pa            0.10969    0.10974    0.13420    0.13421    0.90640    0.10090
reset_full_pa          0.89148    0.89148    0.85101    0.85101    0.95359    0.95361
reset_residual_pa      0.0071304  0.0071304  0.015980   0.015980   0.0063048  0.0059724
in_rms_pa              0.56583    0.56584    0.55022    0.55022    1.0730     0.58735
=====================  =========  =========  =========  =========  =========  =========

The gate levels in parentheses are the floating operating points, read on copies of the
run decks without the resistors. Capacitances, temperature and the clamp-closed terms
(v_release_uv and v_follower_uv) do not depend on the gate's level and did not move.

Crosstalk and linearity benches started from the transient fallback
-------------------------------------------------------------------

At slow the crosstalk bench's operating point, taken with the supply at 0 V, failed
dynamic gmin stepping, true gmin stepping and source stepping, and ngspice's transient
op gave the start (run.log holds "Transient op finished successfully", from which
signoff makes its note). At tt and fast the same operating point converged by dynamic gmin
stepping. The linearity bench, which starts in the same way, fell back at slow too.
With the supply at 0 V every transistor is off and most nodes are held only by gmin
(1e-15 S) and reverse junctions, so the start that the fallback leaves on such nodes is
the solver's rather than the circuit's.

Both benches now run their transient with uic, as the overrange bench already did. Every
node starts at 0 V, which is the state of the macro with its supply off, and vcm, the
bench phases and the 1 us supply ramp apply from the first time step. The frames,
currents and read times are unchanged.

`signoff sim signoff/dipico_tia.toml BENCH --corner CORNER` (extracted core, the other
blocks as schematics) gave these figures, and no run.log of the new runs holds the
fallback.

=======  ===============  ===========  ===========  ===============
Corner   Start            worst_pct    memory_pct   pair_spread_pct
=======  ===============  ===========  ===========  ===============
tt       operating point  0.078334     0.0099545    0.039222
tt       uic              0.078334     0.0099545    0.039120
slow     transient op     0.069230     0.024213     0.056079
slow     uic              0.069349     0.023976     0.055754
fast     operating point  0.074956     0.0053727    0.023733
fast     uic              0.074956     0.0053727    0.023733
=======  ===============  ===========  ===========  ===============

=======  ===============  ===========  ===========
Corner   Start            slope_mv_pa  inl_pct_fs
=======  ===============  ===========  ===========
tt       operating point  1.9594       0.026303
tt       uic              1.9594       0.026289
slow     transient op     1.6869       0.020599
slow     uic              1.6869       0.020532
=======  ===============  ===========  ===========

Single pairs also moved at tt and fast, where the operating point had converged,
because a start with every node at 0 V differs from that operating point. The largest
change of any printed crosstalk figure was 0.0012 percentage points (memory_pct_ch2 at
slow), and the largest of a pair 0.0009 (pct_21 at slow). At every corner worst_pct is
above the figure of the earlier clamp release (0.044% at tt, 0.012% at slow and 0.056%
at fast in the entry on outputs coupled through the array lines). The start does not
explain the difference, and it was not traced.

The gain, psr_1k, psr_10k, leakage and overrange benches showed no fallback at tt, and
gain, psr_1k, psr_10k and leakage none at slow, so they keep their start. The overrange
bench already starts with uic.

Held outputs moved by the next reset
------------------------------------

Each output must hold from 2 us after the fall of smp to the next rise of smp
(+102.5 to +108.5 us), but the next frame's reset, which closes at +102.5 us, moved
every held output by up to 1.05 mV at tt. The outputs came back within 0.2 mV only
from +103.7 us (waveform copies of the gain bench at 250 pA, extracted core). The
follower gate moved by only 0.18 mV, and only through the follower's own gate to source
capacitance. The sink gate vbsf rose by 1.23 mV.

The reset edge swings the OTA's folding nodes, and through the gate to drain capacitance
of the 40 folding sources it moves vbp by 6.6 mV and vbpc by 46 mV. vbsf was made by a
pmos on vbp, cascoded from vbpc, so it followed. Four attempts were run at tt, and the
last two at slow and fast too (largest change of the held output from +102.5 to
+108.3 us):

=========================================================  =======  =======  =======
Change in tia_bias                                         tt (mV)  slow     fast
=========================================================  =======  =======  =======
none                                                       1.05
1 pF on vbc to vss                                         1.05
2 pF on vbp to vdd                                         0.69
2 pF on vbp to vdd and 4 pF on vbsf to vss                 0.195    0.057    0.29
vbsf fed from a pmos diode of its own on iref, no caps     0.031    0.034    0.019
=========================================================  =======  =======  =======

The last is kept. It costs one more 100 nA branch (0.18 uW) and no capacitor. At tt
the gain (1.9475 mV/pA), zero-current level (3.48 mV), droop, psr_1k (0.113 mV) and
psr_10k (0.129 mV) did not move, start-up was 21.9 us and the noise estimate rose from
0.829 to 0.832 pA.

Model bench readings of int jittered at the switching edges
-----------------------------------------------------------

The first model bench read int exactly at the fall of cds (+20.5 us) and of smp
(+100.5 us), with ngspice's default reltol. The zero-current swing of every channel
then moved by 0.3 to 1 mV from frame to frame, the same on all four channels, and one
frame read 0.8 mV lower on every channel, in the macro as well. The crosstalk
coefficients came out between -0.21 and +0.016% and depended on the frame. The clamp
and sample edges put charge steps on int, and a reading at the edge depends on where
the time steps fall. int is now read 0.1 us ahead of each edge and the three decks run
with reltol=1e-4, after which every pair reads -0.060 to -0.063% at tt.

Bench currents stepping inside the previous window
---------------------------------------------------

The model bench first stepped each current from the frame start over 1 us, as
benches/gain.sp does. The window of the previous frame ends at +0.5 us, so it caught
the first half of the edge. Channel 1, whose zero-current frame comes right before its
driven frame, then read leak_pa_ch1 = -0.026 pA at tt against -0.0003 to -0.0008 pA on
the other channels. The model bench now steps its currents from +1 to +2 us, clear of
both window edges, and all four channels read -0.0030 pA. The gain bench still steps
at the frame start (1.9478 mV/pA at tt, against 1.9492 mV/pA from the model bench's
macro run).

Model lost the electrode currents set at time zero
---------------------------------------------------

The sequencer testbench sets its electrode currents in their declarations, and the
model first read its ports only in a block that waits for them to change. That block
had not started waiting when the values arrived, so the model integrated zero and
every held output read the clamp level (64 errors). The model now reads its ports
each time it books charge, at every current event and at both window edges.

Clock edges of 2 ns on the netlist from the stock flow
------------------------------------------------------

With the sequencer from the stock flow, whose clock reaches the flops through three
clkbuf_8, the frame bench was run with 2 ns clock edges at each corner (`signoff sim`,
extracted core). The windows read 81.999 and 82.001 us at tt and 75 and 82 us at fast,
and 80.000 us at slow. With 0.2 ns edges the same netlist gave 80.000 us in every window
at every corner.

A deck with the sequencer alone on the kit's cell SPICE at tt, its line drivers loaded
with 200 fF, did the same (windows of 82 and 181 us with 2 ns edges, 80.000 us with
0.2 ns). In the cycle where cds falls, count_0, count_1 and cds left their state at an
accepted time point 0.42 ns after the one before, while every node of the clock tree
was still at 0 V, and the count then read 11, 11 and 9. The flops moved before their
clock did, which points at the simulator's solution inside one long step rather than at
the circuit.

No setting of the flow mends it. An input transition of 2.0 or 1.2 ns on clk in the SDC
gave the same netlist, and the tree already gives the flops sharp edges. In the deck
alone, trtol = 1 gave 80.000 us in both windows with 2 ns edges, in 16132 time points
against 12995 with 0.2 ns edges at the default trtol, while gear integration and
reltol = 1e-4 lost counts before 43 us.

The whole frame bench with 2 ns edges and trtol = 1 then gave 80.000 us in every window
at tt (1331 s) and slow (1217 s), but 79 and 83 us at fast (1404 s), against about 450 s
a corner with 0.2 ns edges. In the deck alone at tt, a 2 ns ramp drawn as ten linear
segments of 0.2 ns, so that no step inside the edge can exceed 0.2 ns, still gave a first
window of 82 us. A long step along the ramp is therefore not the whole cause, and the
cause is not settled. The frame bench keeps 0.2 ns clock edges and the default trtol,
and the datasheet gives 0.2 ns as the clock edge that was simulated.

Overrange figure that the next reset had masked
-----------------------------------------------

Once the follower sinks had a bias of their own (the note above), the case of one channel
at 2.5 nA read 1.09% at tt, 1.12% at slow and 1.72% at fast, against 0.075%, 0.11% and
0.65% before (the overrange bench, extracted core). Waveform copies of the overrange bench
at tt on both circuits show why. int2 swings 250.68 mV in the overranged frame against
247.86 mV in the reference frame (+1.14%) in both, which is the tail-charge error of the
note on overranged channels. In the earlier circuit the overranged channel's own reset at
+102.5 us moved vbp, and through it vbsf rose 2.3 mV by the reading at +105 us. That pulled
every output down by about 2.7 mV and cancelled the integrator error at that instant
only, so the earlier figures were an accident of the reading time.

A fourth attempt shortened the input devices again, to 2.94 um by 1.1 um with W/L kept.
It gave 0.37% at tt and 0.89% at fast, but the noise estimate rose to 1.044 pA at tt and
1.040 pA at slow, over the specification's 1 pA, because the loop term (0.91 pA) and the
in-band term (0.48 pA) both carry the inputs' 1/f noise. The overrange error falls about
in proportion to the input area W L, and the noise rises as its inverse square root, so
1% at fast needs at most about 3.5 um2 and 1 pA at least about 3.8 um2. That scratch
copy was not kept. The inputs stay at 4 um by 1.5 um, and a per-channel overload reset,
which keeps an overranged channel's loop closed, is the remaining lever.

Park latch that flipped by itself
---------------------------------

The first tia_ovr held each channel's park state in a latch of two minimum NOR gates.
In the overload bench at tt (schematic, `signoff sim` with the bench written to a
scratch configuration) the latches of channels 1 and 2 set together about 9.3 us into
some frames, with the trip and reset inputs at 0 V throughout. The next frame after a
-250 pA frame then read 0.79% low on every channel, because the T-switch gate of each
flipped channel crept up to 0.2 V and coupled about 1 pA into its summing node. The
flip happened in a single time step of 8 to 23 ns after steps of 0.1 us, with
trapezoidal and with Gear integration, with and without KLU, and with 9 fF on each latch
node. A maximum step of 0.05 us avoided it, at 37% more run time. The park state is now
a charged node, set through a long pfet by the armed trip and cleared through a long
nfet by the frame reset, so no loop of gates can flip. The same run then parked only the
overranged channel.

Park drive that threw int back to vcm
-------------------------------------

The first park drive started ts at a level where the T-switch carries a few femtoamperes
and pumped it at 0.5 V/us. In the overload bench at tt (schematic) ts overshot the level
that carries 2.5 nA by about 0.3 V before the comparator released, int fell from 0.98 to
0.80 V in 0.7 us and the electrode node jumped by 37 mV. One channel at 2.5 nA moved the
others by 0.53% and a constant current crossing late in the window by 2.2%. Each park now
starts ts from a copy of S1 and S2, twenty times wider at about 2 nA, so that the switch
carries about 0.1 nA at once, pumps it at 0.6 V/us only before the clamp release and at
15 mV/us inside the window, and couples int onto ts through 50 fF, so that a ts that
overshoots lets int fall only until the switch current matches the electrode current
again. The follower that starts ts lifted its own gate through its gate capacitance, by
75 mV at fast, until its gate line got 300 fF of its own.

Early threshold too late at the slow corner
-------------------------------------------

With the high threshold at vcm + 64 mV while the clamp holds, a channel at 2.5 nA at the
slow corner crossed it only about 16 us into the frame, because int first falls towards
its start level with the loop's 3.3 us time constant. The park's transient then reached
the clamp release. Two channels at 2.5 nA moved the others by 7.5% and three by 12.7% on
the extracted core (the overload bench of the first whole sign-off run after tia_ovr
landed), and by 3.6% on the schematic with the faster park drive. The threshold while the
clamp holds is now vcm - 0.011 vdd. Every valid int has fallen well below it when cds
rises, and a channel at 2.5 nA climbs back past it about 4 us after the reset opens.

Overload rows missed at the slow and fast corners
-------------------------------------------------

The park drive was tried in the variants below, each with `signoff sim` of the overload
and late-crossing benches on a scratch copy (schematic, all blocks). Each cell gives the
largest change of a victim's reading, in percent of it, over the whole-frame cases
(overload_whole, the project's 0.5%) and over the late crossings (overload_late, 1%).
The late cases were retimed between the fourth and fifth variants, so that the step
crosses about 4 us before the fall of smp at every corner.

.. list-table::
   :header-rows: 1

   * - Variant
     - Whole frame, tt / slow / fast
     - Late, tt / slow / fast
   * - first cut: early threshold vcm + 64 mV, 25 nA fast pump, no coupling
     - 0.33 / not run / not run
     - 0.91 / not run / not run
   * - 50 fF from int to ts
     - 1.09 / not run / not run
     - 0.64 / not run / not run
   * - 30 fF, 50 nA fast pump
     - 0.33 / 3.59 / 0.33
     - 0.81 / not run / not run
   * - early threshold vcm - 0.011 vdd
     - 0.33 / 0.49 / not run
     - 1.27 / 0.86 / not run
   * - 50 fF
     - 0.33 / 0.75 / 0.32
     - 0.61 / 0.83 / the constant current crossed too early
   * - 100 nA fast pump, late cases retimed
     - 0.33 / 0.68 / 0.32
     - 0.83 / 0.85 / 1.24
   * - 300 fF on the follower gate lines (kept)
     - 0.36 / 0.61 / 0.32
     - 0.92 / 0.86 / 1.25
   * - 30 fF again
     - 0.36 / 0.82 / 0.32
     - 0.96 / 0.89 / 1.41
   * - the fast pump inside the window too
     - not run
     - 1.99 / 0.85 / 1.16

The first cut gave 1.11 / 12.7 / 0.35% and 1.18 / 1.39 / 2.31% on the extracted core in
the first whole sign-off run after tia_ovr landed, in which the constant current at
slow did not cross at all.

The whole-frame miss at slow is three channels at 2.5 nA, which cross the early
threshold latest. The late miss at fast is the constant current. Its park starts
inside the last 8 us of the window, the start level couples about 40 mV onto int
through the 50 fF, and int is still falling at up to 70 mV/us when smp falls. A victim
reads the aggressor's output current at the fall of smp against that at the clamp
release, so a park that ends before smp falls costs far less than one still moving
then (0.25% for the same current crossing at +83 us). The plan's remaining lever is a
tail regulated from the shared mirror, which was not tried.

First crosstalk aggressor read low
----------------------------------

With tia_ovr in the macro, the crosstalk pairs of channel 1 as the aggressor read
0.0099% while every other pair read 0.066%, and channel 1's memory read 0.064% against
0.009 to 0.015% (`signoff sim ... crosstalk --corner tt`, extracted core, commit 20190c4).
Channel 1 steps first, in the fourth frame after power-up. The 300 fF on the gate lines of
tia_ovr's start-level followers was tied to vss and charged by the stacks' 2 nA, which
took about 250 us, and the stack whose source sits at vcm drew a rising current from
vcm over those frames. The capacitors now tie the lines to vdd, so they start at the
supply and settle down through their diodes. The same bench on the schematic then gave
0.0704% for channel 1 against channel 2 and 0.0691% back, pairs within 0.0013% and a
memory of 0.0055%.
