Bench and CI time
=================

These entries record how the benches were made fast enough for CI, and what the
clean-clone runs took. None of them is a fault of the design.

Slow supply ramp at tight tolerance
-----------------------------------

At reltol 1e-4 the crosstalk and linearity benches spent minutes in picosecond steps
while their 10 us supply ramp was below a threshold voltage. A copy of the crosstalk deck
stopped at 30 us had reached only 1.2 us after five minutes, and the 10 us ramp cost
about 375 s of the bench's 781 s at tt. The leakage bench, at the default reltol, spent 82166
Newton iterations on 3726 time points at fast, and one offset sample took 295 s where
the others took 15 s. Why the slow ramp stalls the solver was not traced. Lowering
chgtol to 1e-12 also removed the stall, but it no longer bounds the charge error of fF
nodes, so it was not used. The benches that do not judge the power-up (crosstalk,
linearity, leakage and offset) now ramp the supply in 1 us. With `signoff sim
signoff/dipico_tia.toml BENCH` the crosstalk run took 353 to 370 s at tt beside other
runs, the linearity run 134 s before the overrange frames were added, leakage 13 s at
fast (0.243 pA against 0.244 pA before) and every offset sample 13 to 16 s with the same
sigma. startup, frame and gain keep the 10 us ramp.

Maximum step on the crosstalk bench
-----------------------------------

A larger maximum step halves the crosstalk run but moves the held outputs of all four
channels together by 0.1 to 0.3 mV in some frames, while the clamp levels agree within
25 uV. At tt the twelve pairs then spread by 0.05% (reltol 3e-4, 0.5 us), 0.09% (default
reltol, 0.25 us) and 0.12% (default reltol, 1 us) against 0.0042% with 0.1 us and reltol
1e-4. chgtol of 1e-19 C or abstol of 1e-15 A did not bring it back, and device bypass
spread the pairs by 0.22%. The bench keeps reltol 1e-4 and a 0.1 us step.

Larger steps at reltol 1e-4 were tried again to shorten CI, each with `signoff sim` on a
copy of the deck (extracted core, seven runs sharing the machine). The pair spread at
tt, slow and fast was 0.0042, 0.0103 and 0.0034% with 0.1 us (267 to 284 s a run),
0.0098, 0.0088 and 0.0090% with 0.15 us (202 to 242 s), 0.014, 0.0074 and 0.070% with
0.2 us (170 to 212 s), and 0.0099, 0.0156 and 0.0150% with 0.3 us (167 to 179 s). At 0.2
us the fast corner's worst pair read 0.124% against 0.056%. memory_pct at slow grew with
the step, 0.066, 0.078, 0.097 and 0.154%, so part of it may be solver error; a run with
a step below 0.1 us was not made. Gear integration at 0.2 and 0.3 us spread the pairs
by 0.034% at tt. The spread does not fall steadily with the step, so no step above 0.1
us was taken.

Four ripple phases in one run
-----------------------------

A copy of psr_10k with frames 125 us apart, the integration window unchanged, gives
each frame a ripple phase 90 degrees on from the one before, so one rippled run could
replace four. Run with `signoff sim` at tt (ripple phase 0 and 90, extracted core), it read the same
ripple phase 0.045 mV apart in frame 4 of one run and frame 5 of the other (0.308 and
0.263 mV at phase 90, against 0.288 mV from the four-run bench), while its ripple-free
frames 2 to 5 agreed within 0.001 mV. The two runs start the ripple at different
phases, so the start likely still shows in those frames; this was not traced further.
The four-run bench's phases agree within 0.4%, so psr_10k keeps one transient a phase.

Sign-off runs sharing the machine
---------------------------------

The bench times of dipico_tia.toml in the clean-clone `.ci/run` depend on how many
runs share the 8 cores, and on the machine itself. Three ways of scheduling the two
configurations were run:

.. list-table::
   :header-rows: 1

   * - Workers
     - Runs (commit)
     - Whole run
     - Bench-time sum
     - Fault phase
   * - 8 for each configuration, both at once
     - a112cad, e1d97dd
     - 1029 s, 1222 s
     - 5151 s, 4984 s
     - 317 s, 513 s
   * - 9 for dipico_tia, tia_core beside on 1
     - 5c98123, 24c1e3f, b2dbe3c, d93c9ff, e50826a, e4923b9
     - 1141 s, 1109 s, 1051 s, 1055 s, 1242 s, 1348 s
     - 6616 s, 6852 s, 5938 s, 6755 s, 7318 s, 8342 s
     - 277 s, 195 s, 254 s, 194 s, 281 s, 297 s
   * - 8 for dipico_tia alone, tia_core on 3 from its fault phase
     - c32ff87
     - 1298 s
     - 5853 s
     - 461 s

signoff divides the workers among the three faults. With 8 the layout fault gets two, so
its three crosstalk corners take two runs (237 and 241 s beside tia_core's core runs,
then 203 s in c32ff87). With 9 they run at once. The frame bench ran at 24.4 and 24.8
time steps per second in the first two runs, 16.5 to 21.5 with nine workers and 22.0
in c32ff87. Runs of the same `.ci/run` differ by up to 40% in bench time, more than the
schedules do, because the machine's own speed changes. Eight copies of one offset
sample run at once took 12.4 s each two hours before the run of e4923b9 and 19.2 s
right after it (10.1 s and 12.0 s for one copy alone). `.ci/run` keeps nine workers with
tia_core beside. That schedule met the 20 minutes in its first four runs and missed it
in the last two, whose frame runs kept only 18.0 and 16.5 time steps per second.

The frame runs set the length of the spec phase, and the crosstalk runs that of the
fault phase. These were tried with `signoff sim` on copies of the decks (extracted core,
the other blocks as schematics) to shorten them, and none was kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
   * - frame bench with device bypass
     - tt, slow and fast
     - 17% faster, error_pct 29.4% at tt and 33.8% at slow
   * - frame bench clock from a smooth source without breakpoints
     - tt and slow
     - 4761 time steps against 16273, but the sequencer failed (windows of -29 us)
   * - frame bench with 2 ns clock edges through a clkbuf_4 before clk
     - tt and fast
     - 11923 time steps, but the windows read -14 and 86 us
   * - psr_10k with a 2 us maximum step
     - tt, ripple phase 0
     - 10% faster, residual_mv 0.044 against 0.013, drift_mv 0.039 against 0.013
   * - psr_10k with Gear integration
     - tt, ripple phase 0
     - 35% slower

Frame bench slowed by the flow's netlist
----------------------------------------

The first clean-clone run with the sequencer from the stock flow took 1207 s, over its
20 minutes on 8 cores, and the frame bench alone 664 to 806 s a corner against about
450 s before. Its 67 cells carried four dlygate4sd3 from hold repair, seven
clkdlybuf4s15 as port buffers and three clkbuf_8 of the clock tree, and the transient
ran at 25.3 time steps per second at tt against 36.5. A hold margin of 0.05 ns in place of 0.2 ns leaves out
the four dlygate4sd3 (63 cells, hold slack 0.114 ns at fast and 0.562 ns at slow), and
the frame bench's largest step is now 0.2 us. Runs of `signoff sim ... frame` at the
three corners at once then took 387 s (tt), 400 s (slow) and 342 s (fast), with every
window at 80.000 us and the conversion error at 3.38%, 16.41% and 13.55%. The
clean-clone run of ad5ecd2 then took 635 s, with frame runs of 340 to 365 s and 50.2
time steps per second at tt.

Overload detector in every bench
--------------------------------

The clean-clone `.ci/run` of commit f6b8196 summed 8852 s of bench time in 73 runs for
dipico_tia.toml and took 2046 s on 8 cores, against 2432 s and 635 s for commit ad5ecd2.
The frame bench ran at 19.9 time steps per second at tt against 50.2. Copies of
psr_10k at tt, run side by side on this machine, took 60 s on the circuits of commit
3036a95, 144 s on commit f6b8196, 100 s on f6b8196 with the core as a schematic, and
54 s on f6b8196 with tia_ovr taken out and the T-switch lines driven from rst and mid.
Without tia_ovr's coupling capacitors, park drive, comparator activity or its strong
T-switch drivers the time stayed at 143 to 159 s. With `rusage all` the gain bench
solves 3302 circuit equations with tia_ovr and 1724 without it. The time goes with
tia_ovr's number of transistors, about 290, against about 350 in the rest of the
analog macro. The clean-clone run of commit 157e2cd, which drops the start-up slowness
of tia_ovr's follower lines, summed 7708 s of bench time and took 1640 s on 8 cores,
with the frame bench at 21.9 time steps per second at tt. The budget of 3500 s is missed
and stands in signoff/pending.

Model bench past its time-out
-----------------------------

The clean-clone `.ci/run` of commit ad4d90f, on a slower day of the machine (12347 s of
bench time for dipico_tia.toml against 7708 s for commit 157e2cd, psr_10k at tt 297 s
against 144 s), ended in SIGNOFF FAIL: the model bench ran past its 10 minutes at tt and
slow, so model_gain gave no value, and the fault sh_clamp_on_rst, which model_gain
catches, could catch nothing. At fast the bench finished in 9.7 minutes, 6.8 of them in
the 1026 us macro transient. Every other row gave the figure that the README gives from
the run of commit 157e2cd. The model bench now has 20 minutes; the circuits and the
bench are unchanged. In the clean-clone `.ci/run` of commit e0805fa it took 478 to 546 s,
and that run summed 11612 s of bench time for dipico_tia.toml, took 2760 s on 8 cores and
exited 0.
