Design review
=============

The plan was reviewed before design work, a second review of the plan followed, and
the first cut was reviewed once it converted at every corner (R9 to R17). The table
keeps every finding with its severity, the fix and the bench or run that covers it.
Unless a row says otherwise, its figures come from the runs of
`signoff run signoff/dipico_tia.toml` and `signoff run signoff/tia_core.toml` that the
clean-clone .ci/run makes on this version, with the drawn core extracted and the other blocks as schematics. The stability
bench uses the schematic halves, and the startup bench only tia_ref and tia_bias.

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
     - noise. At tt the estimate is 0.566 pA rms. The reset term alone
       would be 0.891 pA, and 0.031 pA of it is left after 9 us of settling.
   * - R2
     - With the folding nodes following vdd, the input devices' gate-drain capacitance
       alone puts 0.7 to 0.8 mV of 10 kHz ripple on the output.
     - serious
     - Every input device has an nmos cascode gated from vbc, which is referred to vss.
     - psr_10k, psr_1k. The four 10 kHz runs give 0.494 to 0.496 mV at tt, 0.476 mV
       at slow and 0.525 to 0.527 mV at fast, and the 1 kHz run 0.240, 0.208 and
       0.265 mV.
   * - R3
     - With a follower gain near 0.8, full scale needs more swing on int than the slow
       corner allows, and gain_min falls to about 1.57 mV/pA.
     - serious
     - The follower's body is tied to its source. Cint is 39 fF, 40 fF with the
       drawn contact and wiring to its output.
     - gain. gain_min is 1.685 mV/pA at slow and 1.954 mV/pA at tt.
   * - R4
     - A short sample window leaves part of the frame-to-frame change on the hold
       capacitor, and the first 240 pA frame after a zero frame reads 5.5% low.
     - serious
     - The hold capacitor tracks int from +8.5 to +96.5 us, and its charge sharing
       settles while the clamp holds the follower side.
     - frame, function_typical. The first frame after two zero frames reads
       1.947 to 1.956 mV/pA at tt, an error of 2.63%.
   * - R5
     - ngspice's default gmin of 1e-12 S adds 0.8 pA at the summing node.
     - moderate
     - Every bench of a picoampere node sets gmin to 1e-15 S and prints it.
     - leakage. 0.243 pA at fast, with gmin printed as 1e-15 S.
   * - R6
     - The charge left on the summing node is about 35 / A of the signal, so the loop
       gain must stay near 78 dB up to full scale.
     - moderate
     - Long folding sources and cascodes, low gm/I folding sources and mirrors, and
       int starts 0.3 V below vcm (case S1), where the cascodes have room.
     - stability prints the open-loop gain at the start level, mid scale and full
       scale. Its lowest value is 83.9 dB at tt, 80.1 dB at slow and 85.5 dB at fast.
       At the fast 1.62 V crossing it falls to 59.0 dB at full scale
       (doc/crossings.rst), which stays open.
   * - R7
     - An overranged channel moves the shared tail and the other channels by their
       mismatch.
     - moderate
     - Unit-device mirrors. The overrange figures are printed, not limited.
     - linearity prints frames at 500 pA, 2.5 nA and -250 pA on channel 1. At tt the
       other channels move by 0.12, 26.3 and 0.69 mV, and by up to 35.9 mV at fast for
       2.5 nA (`signoff sim signoff/dipico_tia.toml linearity --corner fast`).
   * - R8
     - One supply-rejection deck with every ripple case would take over 30 minutes.
     - moderate
     - psr_1k and psr_10k are separate benches, with one run for each 10 kHz phase of
       the row. The frame bench prints its time points and transient time.
     - .ci/run prints every bench's time and their sum. See R11.
   * - S1
     - int integrates for 90 us (from the reset release to the fall of smp), not 80 us,
       so full scale does not fit under 1.62 V at the fast corner.
     - serious
     - tia_int moves a 15 fF shift capacitor on the summing node from vss to vcm as the
       reset opens, which starts int 0.3 V below vcm.
     - linearity and gain run once at fast with vdd = 1.62 V (signoff sim). The deviation fell from
       2.43% to 0.056% of full scale, and the gain at 250 pA from a compressed
       2.17 mV/pA to 2.29 mV/pA.
   * - S2
     - The 10 kHz ripple phases 180 and 270 repeat 0 and 90, so a worst phase of 45
       degrees can hide 29% of the shift.
     - moderate
     - Each psr_10k run simulates its phase and the phases 90, 180 and 270 degrees on,
       fits the four shifts as c + a cos + b sin, and prints |c| plus the amplitude,
       the largest shift at any phase. A second harmonic of about 0.03 mV is left out
       of the fit, so the figure can read up to about 6% below the true worst phase.
     - psr_10k. The four runs of a corner agree within 0.4%.
   * - S3
     - Crosstalk was measured from channels 1 and 2 only, while coupling in a drawn
       core is directional.
     - moderate
     - Each channel is stepped in turn, and the worst of the twelve pairs is the figure.
     - crosstalk
   * - S4
     - Synchronising both edges of phi_smp can make the window 79 or 81 us.
     - serious
     - tia_seq counts 88 cycles from the synchronised rise of phi_smp and ignores its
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
       (doc/failures.rst).
     - crosstalk. The worst pair reads 0.043% at tt, 0.015% at slow and 0.056% at
       fast, and the twelve pairs agree within 0.0042%, 0.0103% and 0.0034%.
   * - R10
     - The supply-rejection figures included the drift after power-up, so the four
       10 kHz phases gave 0.06 to 0.89 mV at slow where they should agree.
     - serious
     - Every frame is read against the same frame of a ripple-free transient of the
       same parsed circuit, so of the same mismatch sample. The benches start at vdd
       from an operating point and run at reltol 1e-4, because at the default reltol
       single frames jumped by up to 1.4 mV (doc/failures.rst). The drift between two
       ripple-free frames is printed (drift_mv).
     - psr_10k, psr_1k. The four 10 kHz phases agree within 0.4% at every corner, and
       drift_mv is at most 0.017 mV (psr_10k). Over 10 mismatch samples psr_10k gives
       0.493 to 0.581 mV (doc/mismatch.rst).
   * - R11
     - The sequencer on the kit's cell SPICE slows a transient about fifty times, so
       the twelve supply-rejection runs alone took about 1100 s each.
     - serious
     - Only the frame bench carries the sequencer. Every other transient drives rst,
       mid, smp and cds from bench phases through the macro's own buf_4 line drivers
       on the bench's vdd. The benches that do not judge the power-up ramp the supply
       in 1 us or start from an operating point (doc/failures.rst), crosstalk reads
       four frames an aggressor, and .ci/run signs off both configurations side by
       side, dipico_tia.toml with one worker over the cores so that the layout fault
       runs its three corners at once.
     - tools/ci_times.py prints every bench's time and their sum after each
       configuration in .ci/run. Nine clean-clone runs on 8 cores took 1029 to
       1348 s (2574 s before), with 4984 to 8342 s of bench time in 65 runs for
       dipico_tia.toml (9725 s before). The schedule that .ci/run keeps met the 20
       minutes in four runs of six and the 6000 s in one, and the two other
       schedules met the 6000 s but missed the 20 minutes once each. The machine's
       speed changed by up to 40% between runs (doc/failures.rst). Both targets
       stay open in signoff/pending. The frame runs are the longest, 662 to 1020 s.
   * - R12
     - The noise estimate was 0.946 pA against the 1 pA limit, with 0.88 pA from the
       integrating loop.
     - serious
     - The shared half is doubled with a 1:2 mirror, the folding sources (w=0.5 l=12)
       and output mirrors (w=0.5 l=16) run at low gm/I, C_L is 1.26 pF, and the
       inputs carry 0.9 uA. doc/noise.rst keeps the trade.
     - noise on the extracted core. 0.566 pA at tt and 0.552 pA at slow (loop term
       0.494 and 0.466 pA). Power is 17.1 uW at tt.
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
     - crosstalk prints memory_pct for every channel. It is at most 0.036% at tt,
       0.066% at slow and 0.026% at fast.
   * - R15
     - The planned input order could not be drawn on one shared tail strip.
     - moderate
     - Four fingers of w=2.5 a half in drain-sharing pairs, with eight for the doubled
       shared half: D 11 22 SS SS 33 44 44 33 SS SS 22 11 D.
     - lvs of tia_core, which matches.
   * - R16
     - A closed-loop response gives only a bound on the phase margin of the drawn
       core.
     - moderate
     - benches/core.sp with tools/core_bench.py moves each channel's input gates in
       the extracted netlist onto a probe node and runs the double injection, reset
       and integrating. The netlist edit has tests (tests/test_core_bench.py).
     - core_stability. The smallest margin of the four loops is 72.8 degrees at tt,
       66.9 at slow and 72.3 at fast, all in the reset state. The first drawn core
       gave 59.6 degrees at slow (doc/failures.rst).
   * - R17
     - A layout fault of 0.1 fF may not move the crosstalk figure enough to be caught.
     - moderate
     - tests/faults/layout_unshielded_sum.patch runs the summing node of channel 2
       beside the int line of channel 1 without its shield, which adds 0.70 fF.
     - the fault layout_unshielded_sum, which fails spec:crosstalk. With the patch
       applied the crosstalk figure reads 1.77% at tt, 1.50% at slow and 2.08% at fast
       (`signoff sim signoff/dipico_tia.toml crosstalk` on a patched copy), against
       0.043%, 0.015% and 0.056% without it.

