Integrator noise
================

The noise row is judged on an estimate, because ngspice has no periodic noise analysis.
benches/noise.sp runs channel 1 of the schematic in its two states of the window and
prints each term of the input-referred noise in pA rms. ``in_rms_pa`` is their root sum
of squares.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - ``loop_pa``
     - wideband noise of the integrating loop at int above 5 kHz, sampled at the clamp
       release (clamp closed) and at the sample (clamp open)
   * - ``inband_pa``
     - noise below 5 kHz after CDS, weighted by the 80 us window
   * - ``ktc_clamp_pa``, ``ktc_sample_pa``
     - kT/C of the clamp switch and of the sample switch
   * - ``follower_pa``
     - follower and its sink, sampled twice
   * - ``reset_residual_pa``
     - kT/C of the summing node at the reset release, left after 13 us of settling

The loop term goes as sqrt(F k T / (beta C_L,eff)) C_int / t_int. The feedback factor
beta is set by C_int and the electrode, so the design levers are the excess noise
factor F of the OTA and the load C_L,eff (C_L with the clamped hold capacitor).

The first cut and the levers below were simulated on the schematic, with estimated
wire loads and junction areas, by ``signoff sim signoff/dipico_tia.toml BENCH --corner
CORNER`` run from the project's root. The "Now" columns of the budget come from the
noise bench of the clean-clone CI run of commit ad5ecd2, on the extracted core with the
other blocks as schematics.

Noise budget
------------

.. list-table::
   :header-rows: 1

   * - Term (pA rms)
     - First cut, tt
     - First cut, slow
     - Now, tt
     - Now, slow
   * - ``loop_pa``
     - 0.882
     - 0.831
     - 0.729
     - 0.710
   * - ``inband_pa``
     - 0.276
     - 0.286
     - 0.363
     - 0.376
   * - ``ktc_sample_pa``
     - 0.140
     - 0.145
     - 0.080
     - 0.084
   * - ``follower_pa``
     - 0.125
     - 0.174
     - 0.133
     - 0.173
   * - ``ktc_clamp_pa``
     - 0.072
     - 0.075
     - 0.070
     - 0.073
   * - ``reset_residual_pa``
     - 0.006
     - 0.018
     - 0.002
     - 0.007
   * - ``in_rms_pa``
     - 0.946
     - 0.911
     - 0.832
     - 0.829

The loop time constant (``tau_us``) is 2.20 us at tt and 2.76 us at slow in the CI run,
against 1.82 us and 2.34 us in the first cut. The growth of the loop and in-band terms
over the last lever below comes from the shorter input devices of the repaired core,
and the sample switch's kT/C fell with its larger plate (Repaired core).

Excess noise factor
-------------------

The operating points and noise shares in this section are from the circuit of the noise
bench at tt on the schematic, with ngspice's per-device noise totals from 5 kHz to
100 MHz at int.

In the first cut every device of the OTA ran in weak inversion. The folding sources
(gm/I near 16) and the output mirrors (gm/I near 22) had a gm close to the input
device's, and the shared half, whose input noise reaches every output with weight 1,
added as much again. The input device of the inverting half gave 24% of the noise power
at int, so F was near 4.2. Three changes bring that share to 45%, so F is near 2.2:

* The shared half is two inverting halves in parallel (two input devices, 22 folding
  units, two cascodes), and its mirror has 4 units against 2 in each output. Each output
  sees the shared half's noise at half the power of its own half.
* The folding sources are built from pmos units of w=0.5 l=12 (vdsat 0.24 V at 0.1 uA,
  gm/I near 7). The overdrive is held there by the fast, 70 C, 1.62 V crossing, where
  int ends near 1.16 V.
* The output mirrors are built from nmos units of w=0.5 l=16 (vdsat 0.17 V, gm/I near
  10) and carry 0.2 uA each, in place of 0.3 uA. vbnc comes from two weak diodes in
  series, so the mirror sits at 0.24 V, and vbpc from two weak pmos diodes in series, so
  the folding source sits at 0.29 V.

C_L grew from 0.52 pF to 1.26 pF (w=25 l=25). The input current rose from 0.5 uA to
0.9 uA to hold the loop time constant under 3 us at slow, because the 10 kHz supply
rejection at slow depends on it (see the design failure notes).

Levers
------

Each row adds one lever to the row above it. Noise is at tt, the reset-state phase margin
and the open-loop gain are at slow, and the supply current is from the operating point of
the noise bench at tt.

.. list-table::
   :header-rows: 1

   * - Lever
     - ``in_rms_pa``
     - ``loop_pa``
     - ``tau_us``
     - ``pm_reset_deg``, slow
     - ``a0_min_db``, slow
     - Supply (uA)
   * - first cut
     - 0.946
     - 0.882
     - 1.82
     - 75.7
     - 72.1
     - 6.69
   * - shared half doubled, 1:2 mirror
     - 0.836
     - 0.773
     - 1.84
     - 78.6
     - 72.1
     - 7.47
   * - folding sources and mirrors at low gm/I
     - 0.748
     - 0.690
     - 1.80
     - 76.0
     - 75.5
     - 7.42
   * - 0.6 uA inputs, 0.2 uA output branches
     - 0.726
     - 0.670
     - 1.52
     - 73.1
     - 79.9
     - 7.44
   * - C_L 1.26 pF
     - 0.571
     - 0.494
     - 3.29
     - 75.5
     - 79.9
     - 7.44
   * - 0.9 uA inputs
     - 0.579
     - 0.509
     - 2.35
     - 69.4
     - 80.1
     - 9.20

The doubled shared half costs 0.8 uA of supply and the faster inputs another 1.8 uA,
about 4.5 uW in all. The reset residual stays below 0.04 pA. S1 and S2 keep their
widths, because the reset-state margin at slow stays at 69 degrees, where the faster
loop has lowered it most.

Other rows
----------

The first-cut figures of power, function error, gain, leakage, offset, the crossing and
the tt supply rejection are those recorded for the previous version of the schematic with
the same commands. The others were run again on that version.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Now
     - Run
   * - power (uW)
     - 12.45
     - 16.98
     - frame, tt
   * - function error (%)
     - 2.94
     - 2.91
     - frame, tt
   * - gain (mV/pA)
     - 1.953 / 1.678 / 2.288
     - 1.951 / 1.676 / 2.285
     - gain, tt / slow / fast
   * - leakage (pA)
     - 0.241
     - 0.243
     - leakage, fast
   * - supply rejection at 10 kHz (mV)
     - 0.892
     - 0.821
     - psr_10k, slow, worst of the four ripple phases (270)
   * - supply rejection at 10 kHz (mV)
     - 0.542
     - 0.376
     - psr_10k, tt, ``--at ripple_phase=270``
   * - offset sigma, channels 1 to 4 (mV)
     - 1.60 to 1.82
     - 0.62 to 0.84
     - offset, tt, ``--samples 30``
   * - linearity at the crossing (% FS)
     - 0.056
     - 0.088
     - linearity, fast, ``--at vdd=1.62``
   * - gain at the crossing (mV/pA)
     - 2.29
     - 2.28
     - gain, fast, ``--at vdd=1.62``
   * - ``pm_reset_deg``
     - 77.6 / 75.7 / 77.4
     - 76.2 / 69.4 / 75.9
     - stability, tt / slow / fast
   * - ``pm_integrate_deg``
     - 89.4 / 90.2 / 89.5
     - 89.4 / 89.7 / 89.4
     - stability, tt / slow / fast
   * - ``a0_min_db``
     - 77.5 / 72.1 / 80.1
     - 83.9 / 80.1 / 85.6
     - stability, tt / slow / fast

The higher folding-source overdrive uses about 0.16 V more of the room above int, which
shows as the small rise in linearity error at the crossing.

Extracted core
--------------

The drawn core adds capacitance on the summing node, which lowers beta. Only the loop
and in-band terms grow with it, roughly as the square root of C_sum. With tia_core
extracted from its layout (capacitance only) and Cint drawn at 39 fF, the work-tree
`signoff run signoff/dipico_tia.toml` of the first drawn core gave 0.566 pA at tt and
0.552 pA at slow, with C_sum at 1.226 pF and a loop term of 0.494 and 0.466 pA. The
reset-state margin was the tighter constraint on the drawn core: the folding-node wiring
first cost it 10 degrees at slow (doc/failures.rst), and that core gave 66.9 degrees
there (`signoff run signoff/tia_core.toml`).

Repaired core
-------------

The overrange and settling repairs (doc/design_review.rst, R20 and R21) traded noise
for robustness. The input devices went from 10 um by 4 um to 4 um by 1.5 um at the same
W/L, which leaves their thermal noise as it was but raises their 1/f noise, and C_L went
from 1.26 pF to 1.0 pF. The smaller gates also took C_sum from 1.226 pF to 1.069 pF,
which raises beta. The clean-clone `signoff run signoff/dipico_tia.toml` of commit
ad5ecd2 gives 0.832 pA at tt and 0.829 pA at slow, with a loop term of 0.729 and
0.710 pA and an in-band term of 0.363 and 0.376 pA. The 150 fF plate capacitor took the
sample switch's kT/C term from 0.136 to 0.080 pA at tt. Biasing the follower sinks from
a diode of their own raised the follower term from 0.110 to 0.133 pA at tt, and the
estimate from the 0.829 pA of the run of commit 9654812. The estimate is above the
plan's 0.8 pA for the extracted core and below the specification's 1 pA, and the
stretch row of 0.5 pA stays missed.

Inputs of 10 um by 4 um again
-----------------------------

tia_ovr keeps every loop closed under overload, so the inputs went back to 10 um by
4 um with C_L kept at 1.0 pF. `signoff run signoff/dipico_tia.toml` on commit 8fec408
(extracted core) gives 0.580 pA at tt and 0.566 pA at slow, with a loop term of 0.518 pA
and an in-band term of 0.200 pA at tt and C_sum at 1.228 pF. The estimate meets the
plan's 0.6 pA for these inputs, and the stretch row of 0.5 pA stays missed.
