Design review
=============

The plan was reviewed before design work, a second review of the plan followed, the
first cut was reviewed once it converted at every corner (R9 to R19), the drawn core
was reviewed once it signed off (R20 to R27), and the overload change was reviewed
before it was built (R28 to R32). The table
keeps every finding with its severity, the fix and the bench or run that covers it.
Unless a row says otherwise, its figures come from the runs of
`signoff run signoff/dipico_tia.toml` and `signoff run signoff/tia_core.toml` that the
clean-clone .ci/run made on commit ad5ecd2, with the drawn core extracted and the other blocks as schematics. The stability
bench uses the schematic halves, and the startup bench only tia_ref and tia_bias.
Rows R28 to R32 take their figures from the clean-clone .ci/run of commit 157e2cd, with
the core as redrawn for the park lines and the 10 um by 4 um inputs, extracted, and
tia_ovr and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reset noise frozen on the summing node (about 1.15 pF) is 0.95 to 1.4 pA
       referred to the input, above the noise limit by itself.
     - serious
     - Correlated double sampling in tia_sh. The follower side of a series hold
       capacitor is clamped to vcm while int settles, and the window runs from the clamp
       release to the fall of smp.
     - noise. At tt the estimate is 0.832 pA rms. The reset term alone
       would be 0.832 pA, and 0.002 pA of it is left after 13 us of settling.
   * - R2
     - With the folding nodes following vdd, the input devices' gate-drain capacitance
       alone puts 0.7 to 0.8 mV of 10 kHz ripple on the output.
     - serious
     - Every input device has an nmos cascode gated from vbc, which is referred to vss.
     - psr_10k, psr_1k. The 10 kHz run gives 0.129 mV at tt, 0.096 mV at slow and
       0.160 mV at fast, and the 1 kHz run 0.113, 0.086 and 0.113 mV.
   * - R3
     - With a follower gain near 0.8, full scale needs more swing on int than the slow
       corner allows, and gain_min falls to about 1.57 mV/pA.
     - serious
     - The follower's body is tied to its source. Cint is 39 fF, 40 fF with the
       drawn contact and wiring to its output.
     - gain. gain_min is 1.681 mV/pA at slow and 1.948 mV/pA at tt.
   * - R4
     - A short sample window leaves part of the frame-to-frame change on the hold
       capacitor, and the first 240 pA frame after a zero frame reads 5.5% low.
     - serious
     - The hold capacitor tracks int from +8.5 to +100.5 us, and its charge sharing
       settles while the clamp holds the follower side.
     - frame, function_typical. The first frame after two zero frames reads
       1.932 to 1.947 mV/pA at tt, an error of 3.38%.
   * - R5
     - ngspice's default gmin of 1e-12 S adds 0.8 pA at the summing node.
     - moderate
     - Every bench of a picoampere node sets gmin to 1e-15 S and prints it.
     - leakage. 0.240 pA at fast, with gmin printed as 1e-15 S.
   * - R6
     - The charge left on the summing node is about 35 / A of the signal, so the loop
       gain must stay near 78 dB up to full scale.
     - moderate
     - Long folding sources and cascodes, low gm/I folding sources and mirrors, and
       int starts 0.3 V below vcm (case S1), where the cascodes have room.
     - stability prints the open-loop gain at the start level, mid scale and full
       scale. Its lowest value is 83.6 dB at tt, 79.8 dB at slow and 85.0 dB at fast.
       At the fast 1.62 V crossing it falls to 58.3 dB at full scale
       (doc/crossings.rst), which is recorded and not limited (R26).
   * - R7
     - An overranged channel moves the shared tail and the other channels by their
       mismatch.
     - moderate
     - Unit-device mirrors. The overrange cases have a bench of their own since R20.
     - overrange (R20).
   * - R8
     - One supply-rejection deck with every ripple case would take over 30 minutes.
     - moderate
     - psr_1k and psr_10k are separate benches, and psr_10k runs once a corner (R25).
       The frame bench prints its time points and transient time.
     - .ci/run prints every bench's time and their sum. See R11.
   * - S1
     - int integrates for 90 us (from the reset release to the fall of smp), not 80 us,
       so full scale does not fit under 1.62 V at the fast corner.
     - serious
     - tia_int moves a shift capacitor on the summing node from vss to vcm as the
       reset opens, which starts int 0.3 V below vcm. It is 16.5 fF (0.33 V) since
       int integrates for 94 us (R21).
     - linearity and gain run once at fast with vdd = 1.62 V (signoff sim). The deviation fell from
       2.43% to 0.056% of full scale, and the gain at 250 pA from a compressed
       2.17 mV/pA to 2.29 mV/pA.
   * - S2
     - The 10 kHz ripple phases 180 and 270 repeat 0 and 90, so a worst phase of 45
       degrees can hide 29% of the shift.
     - moderate
     - The psr_10k run simulates the phases 0, 90, 180 and 270 degrees, fits the four
       shifts as c + a cos + b sin, and prints the magnitude of c plus the amplitude, the largest
       shift at any phase. What the fit leaves is printed as residual_mv.
     - psr_10k. residual_mv is at most 0.0005 mV at tt.
   * - S3
     - Crosstalk was measured from channels 1 and 2 only, while coupling in a drawn
       core is directional.
     - moderate
     - Each channel is stepped in turn, and the worst of the twelve pairs is the figure.
     - crosstalk
   * - S4
     - Synchronising both edges of phi_smp can make the window 79 or 81 us.
     - serious
     - tia_seq counts 92 cycles from the synchronised rise of phi_smp and ignores its
       fall, so the window is exactly 80 clock cycles.
     - logic (the sequencer testbench on the RTL and the gate netlist, with edges
       of phi_smp at every phase of clk), and window_min_us and window_max_us in
       frame, which read 80.000 us at every corner
   * - R9
     - The crosstalk figure read a victim's own memory. Victims stepped in the frame
       before their aggressor's first frame read 0.274 to 0.277% at slow against 0.10%
       for the other pairs of a symmetrical schematic.
     - serious
     - Every channel converts 25 pA, and each steps to 225 pA in turn, four frames
       after the one before. A victim read has been constant for three frames, or
       since the first frame. The twelve pairs are printed with their spread
       (pair_spread_pct). reltol is 1e-4 and the step at most 0.1 us on this bench
       (doc/ci_time.rst).
     - crosstalk. The worst pair reads 0.063% at tt, 0.053% at slow and 0.066% at
       fast, and the twelve pairs agree within 0.0011%, 0.0023% and 0.0009%.
   * - R10
     - The supply-rejection figures included the drift after power-up, so the four
       10 kHz phases gave 0.06 to 0.89 mV at slow where they should agree.
     - serious
     - Every frame is read against the same frame of a ripple-free transient of the
       same parsed circuit, so of the same mismatch sample. The benches start at vdd
       from an operating point and run at reltol 1e-4, because at the default reltol
       single frames jumped by up to 1.4 mV (doc/failures.rst). The drift between two
       ripple-free frames is printed (drift_mv).
     - psr_10k, psr_1k. drift_mv is at most 0.0042 mV (psr_10k) and 0.078 mV (psr_1k).
       doc/mismatch.rst gives psr_10k over 10 mismatch samples.
   * - R11
     - The sequencer on the kit's cell SPICE slows a transient about fifty times, so
       the twelve supply-rejection runs alone took about 1100 s each.
     - serious
     - Only the frame bench carries the sequencer. Every other transient drives rst,
       mid, smp and cds from bench phases through the macro's own buf_4 line drivers
       on the bench's vdd. The benches that do not judge the power-up ramp the supply
       in 1 us, several of them from zero with uic, or start from an operating point
       (doc/ci_time.rst), crosstalk reads
       four frames an aggressor, and .ci/run signs off both configurations side by
       side, dipico_tia.toml with one worker over the cores so that the layout fault
       runs its three corners at once.
     - tools/ci_times.py prints every bench's time and their sum after each
       configuration in .ci/run. The clean-clone run of ad5ecd2 took 635 s on 8
       cores, with 2432 s of bench time in 67 runs for dipico_tia.toml (4984 to
       8342 s in the nine runs before R25). The frame runs are the longest, 340 to
       365 s. The run before it, on 6c3f500, took 1207 s, and its frame runs 664 to
       806 s, until four delay cells left the sequencer (doc/ci_time.rst).
   * - R12
     - The noise estimate was 0.946 pA against the 1 pA limit, with 0.88 pA from the
       integrating loop.
     - serious
     - The shared half is doubled with a 1:2 mirror, the folding sources (w=0.5 l=12)
       and output mirrors (w=0.5 l=16) run at low gm/I, C_L was 1.26 pF (1.0 pF since
       R21), and the inputs carry 0.9 uA. doc/noise.rst keeps the trade.
     - noise on the extracted core. 0.832 pA at tt and 0.829 pA at slow (loop term
       0.729 and 0.710 pA), above the plan's 0.8 pA since the input devices were
       shortened (R20). Power is 17.7 uW at tt.
   * - R13
     - signoff looks for subcircuits only in a cell's own files, so tia_core as a
       listed cell could not be read once it had a layout.
     - serious
     - tia_core's [[cell]] entry in both configurations lists ip/tia_core.spice,
       ip/tia_ota.spice and ip/tia_int.spice.
     - `signoff extract signoff/tia_core.toml tia_core` and the lvs check, which
       match.
   * - R14
     - A channel's reading carried 0.2 to 0.4% of its previous frame's current change.
       The hold plate still held the last frame's level when smp rose, and its charge
       was not removed from int by the clamp release.
     - moderate
     - tia_sh takes the plate to vcm for about 0.9 us after smp rises before it joins
       int. The fall of smp is not delayed, so the window stays 80 us.
     - crosstalk prints memory_pct for every channel. It is at most 0.0097% at tt,
       0.040% at slow and 0.0037% at fast.
   * - R15
     - The planned input order could not be drawn on one shared tail strip.
     - moderate
     - Four fingers a half in drain-sharing pairs, with eight for the doubled shared
       half. Since R20 a dummy pair on the tail separates every two channels:
       D 11 x 22 SS SS 33 x 44 44 x 33 SS SS 22 x 11 D.
     - lvs of tia_core, which matches.
   * - R16
     - A closed-loop response gives only a bound on the phase margin of the drawn
       core.
     - moderate
     - benches/core.sp with tools/core_bench.py moves each channel's input gates in
       the extracted netlist onto a probe node and runs the double injection, reset
       and integrating. The netlist edit has tests (tests/test_core_bench.py).
     - core_stability. The smallest margin of the four loops is 74.0 degrees at tt,
       69.4 at slow and 73.3 at fast, all in the reset state. The first drawn core
       gave 59.6 degrees at slow (doc/failures.rst).
   * - R17
     - A layout fault of 0.1 fF may not move the crosstalk figure enough to be caught.
     - moderate
     - tests/faults/layout_unshielded_sum.patch runs the summing node of channel 2
       beside the int line of channel 1 without its shield, which adds 0.70 fF.
     - the fault layout_unshielded_sum, which fails spec:crosstalk. With the patch
       applied the crosstalk figure reads 1.80% at tt, 1.55% at slow and 2.10% at fast
       (the fault run of signoff), against 0.063%, 0.053% and 0.066% without it.
   * - R18
     - The sequencer's flops take clk unbuffered, and on the cell SPICE the window
       counter lost counts with 2 ns clock edges.
     - moderate
     - tia_seq goes through the kit's stock OpenROAD flow (flow/), and the logic's
       SPICE comes from its final netlist with the clock tree (three clkbuf_8). The
       frame bench was run with 2 ns edges on that netlist, and the windows still read
       82 us at tt and 75 to 82 us at fast, 79 to 83 us at fast with trtol = 1, for a
       cause that is not settled (doc/failures.rst).
     - frame, window_min_us and window_max_us: 80.000 us at every corner with 0.2 ns
       edges. The 2 ns edge stays open as clock_edges in signoff/pending.
   * - R19
     - The gate-netlist converter is a 478-line Verilog tokenizer and parser written by
       hand.
     - moderate
     - tools/gates2spice.py reads the JSON netlist that Yosys writes from the flow's
       final Verilog and connects every pin by name from the kit's .subckt lines.
     - tests/test_gates2spice.py: a small netlist with every pin on its net, a cell
       missing from the kit and a garbled JSON, which must fail.
   * - R20
     - With one channel cut off by an overrange, the other channels read 9 to 13% high,
       and two channels at 2.5 nA starve the shared mirror. The plan put this down to
       the 54 tail units starving the shared half.
     - serious
     - The tail was not the cause for one channel: 44 and 40 tail units left 8.1% at
       tt, and a tail regulated from the shared mirror lost the overranged channel's
       next frame. The cut-off input moves the tail node by about 7 mV, and every live
       input's gate charge follows it out of its Cint. The input devices are now 4 um by
       1.5 um (W/L kept), a dummy pair on the tail separates every two channels in the
       input row, and C_L is 1.0 pF (R21). Inputs of 2.94 um by 1.1 um met the row but
       put the noise estimate over 1 pA and were not kept. Two channels at once still
       starve the shared half, which the datasheet states (doc/failures.rst).
     - overrange_one (the project's 1%): 1.09% at tt, 1.12% at slow and 1.72% at fast,
       missed after four attempts and open in signoff/pending. The earlier 0.075 to
       0.65% were masked by the next reset moving the follower bias. The shared mirror
       keeps 31%, 36% and 26% of its current with one input cut off (stability,
       mirror_cut_pct). Two channels at 2.5 nA take 73 to 80% off the other readings
       (two_high_pct). Over 10 mismatch samples at tt one channel moved the others by 0.68
       to 3.35% (doc/mismatch.rst), which stays open in signoff/pending.
   * - R21
     - The clamp released 10 us after the reset opened, which left 2.5 to 4.8% of the
       start step, so the zero-current frame read -10.9 mV at tt and the frame after a
       2.5 nA frame 8.5% high.
     - serious
     - cds lasts 12 cycles and smp 92, so the window stays 80 cycles and int settles
       for 14 us. The start-level capacitor is 16.5 fF for the 94 us of integration.
       The plate capacitor is 150 fF, which cut the sample switch's step from -4.3 to
       about -1.6 mV, and C_L is 1.0 pF, which restored the settling and the slow
       corner's recovery after an overrange (doc/failures.rst).
     - zero_level_typical and zero_level (the project's 4 and 6 mV): 3.51 mV at tt,
       4.16 mV at slow and 4.14 mV at fast. overrange_recovery_typical and
       overrange_recovery (2.5% and 5%): 0.065%, 0.19% and 0.029%. frame reads every
       window as 80.000 us.
   * - R22
     - The clamp pfet leaks about 0.8 pA from the floating follower gate at the fast
       1.62 V crossing, and the sh bench held the plate 0.24 V above int's range.
     - moderate
     - XPC is l=0.5. The sh bench ramps int from the start level to 1.16 V and reads
       the droop over the hold time. The sample switch keeps its short channel.
     - hold_droop and hold_droop_low_supply (the project's 0.1 mV): 0.0015 mV at tt,
       0.0001 mV at slow, 0.0088 mV at fast and 0.0020 mV at fast with vdd = 1.62 V.
       output_hold (the project's 0.2 mV) covers the whole valid time, +102.5 to
       +108.5 us, through the next reset: 0.0137, 0.0094 and 0.0147 mV at full scale
       (gain, extracted core).
   * - R23
     - The noise bench left the follower gate floating with the clamp open, so at the
       fast 1.62 V crossing the follower sat in triode and the estimate read 1.07 pA.
     - moderate
     - A noiseless resistor (noisy=0) from each follower gate to vcm sets the
       operating point, with an ac value of 1e18 Ohm so that ac and noise see the gate
       open. The bench fails if the gate is more than 1 mV from vcm.
     - noise at the crossings (doc/crossings.rst): 0.838 pA at fast_low_supply with a
       follower gain of 0.969.
   * - R24
     - The crosstalk bench's operating point converged only through ngspice's
       transient fallback.
     - moderate
     - The crosstalk and linearity benches start their transient from zero with uic,
       as the overrange bench does.
     - The sign-off run of ad5ecd2 prints no note of a transient operating point.
   * - R25
     - The four psr_10k runs of a corner simulated the same four rippled transients.
     - moderate
     - The locked row runs psr_10k once a corner, and the bench simulates the four
       phases itself against one ripple-free transient.
     - psr_10k, three runs of 75 to 79 s in the clean-clone run.
   * - R26
     - The plan's 78 dB of open-loop gain up to full scale is missed at the fast 1.62 V
       crossing, where the gain rows hold.
     - moderate
     - The open-loop gain at each crossing is recorded, not limited.
     - doc/crossings.rst: 58.3 dB at fast_low_supply, 74.6 dB at slow_passives_low.
   * - R27
     - A clock that stops inside the window leaves every int integrating into its
       rail.
     - moderate
     - The README and the datasheet state that rst_n is asserted before clk stops or
       the requests pause.
     - the logic bench checks the reset state with no clock. A restart with the supply
       kept up was not simulated.
   * - R28
     - A closed loop moves the tail too: a channel at 2.5 nA delivers about 83 nA of
       output current, and when it stops integrating inside the window the tail moves
       by about 1.2 mV, 1.4 to 1.9% of a 125 pA reading, whatever the park does.
     - serious
     - tia_ovr compares every int with a high and a low threshold. While the clamp holds,
       the high threshold is vcm - 0.011 vdd, so currents above about 1 nA are parked
       before the window opens, and from the clamp release it is vcm + 0.26 vdd. The
       benches print every case on its own.
     - overload_whole (the project's 0.5%): 0.36% at tt, 0.95% at slow and 0.35% at
       fast, missed at slow (three channels at 2.5 nA). overload_late_step (1%): 1.09%,
       1.23% and 1.03%, missed. overload_late_constant (1%): 0.26%, 0.33% and 0.09%.
       The two missed rows stay in signoff/pending with the variants of
       doc/failures.rst. The thresholds read -2.6, -1.1 and -7.1 mV from vcm while the
       clamp holds and 1.284, 1.239 and 1.324 V after it (ovr).
   * - R29
     - Walking int back to vcm at 0.2 V/us makes the half sink 0.27 uA, so the electrode
       rises about 17 mV and the tail moves 4 mV, and a clocked park acts too late.
     - serious
     - Continuous comparators set a charged park flag without a clock. S3 opens first,
       and ts starts from a copy of S1 and S2 at about 0.1 nA of switch current. It is
       pumped at 0.6 V/us before the clamp release and at 15 mV/us inside the window,
       only while int is still past its threshold, and int is coupled onto ts through
       50 fF, so that an overshoot lets int fall only until the switch current matches
       the electrode current. The return to vcm is left to the next reset.
     - overload_late_step and overload_late_constant as above. The response from a
       threshold to the flag is 0.24 us at tt, 0.33 us at slow and 0.17 us at fast for
       2.5 nA (overload_response, the project's 1 us). The first park drive threw int
       back to vcm, and the latch of the first cut flipped by itself in ngspice
       (doc/failures.rst).
   * - R30
     - A per-channel reset on the start-level switches throws the shift plate with a slow
       edge while S1 and S2 are still open, and pushes int 0.34 V up.
     - serious
     - The start-level switches stay on the shared rst, and tia_ovr drives only the
       T-switch lines ts and tm of each channel.
     - The fault start_level_on_park wires the start-level switches to channel 1's ts,
       and overload_late_constant must fail with it. In the fault run it read 123.9% at
       slow. At tt and fast the constant current then never crossed the threshold, which
       overload_late_timing counts, and read 0.11% and 0.08%. The late step moved the
       victims by 97%, 113% and 88%.
   * - R31
     - With S1 and S2 partly on, the feedback factor has a pole and a zero 30 times
       apart, and the loop has about 30 degrees of margin for R(S1 + S2) of 1 to
       10 MOhm.
     - moderate
     - The stability bench holds S1 and S2 at DC gate levels with S3 open, reads R from
       the operating point and prints the margin at 1, 3, 10, 50 and 200 MOhm.
     - parked_stability (the project's 45 degrees from 10 MOhm up): 28.4, 34.1 and 27.1
       degrees at 10 MOhm, 73.5, 75.3 and 72.5 degrees at 200 MOhm (schematic halves,
       5 mV across the switches), missed and in signoff/pending.
   * - R32
     - A late case timed by its current step never reaches the threshold at some
       corners, and a crossing just before the fall of smp could go unflagged.
     - moderate
     - The late cases are timed by corner and print their crossing times, and the
       late-crossing bench fails when a case does not cross late. over_k is high while
       the channel is parked or its int is past a threshold.
     - late: the step crosses at +97.2, +97.2 and +97.1 us and the constant current at
       +98.4, +96.3 and +99.4 us, and overload_late_timing holds at zero. overload_flags and overload_flags_late: no wrong flag
       at the fall of smp in any case or the frame after it. overload_no_trip: no flag
       at 0 or 250 pA at any corner (gain).
   * - R33
     - psr rows read held outputs less their clamp level. A run outside the benches
       moved the held output alone more, most at slow, past 1 mV in a mismatch sample
       with tia_sh's clamp unsettled.
     - serious
     - Documents only.
     - No bench; signoff/pending.
