Crossings
=========

The sign-off corners pair slow transistors with a low supply, low temperature and
high passives, and fast transistors with a high supply, high temperature and low
passives. The specification's ranges also allow the pairings below, so each block's
shortest bench was run once at each of them, outside CI. Slow and cold is the slow
corner itself.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - fast_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 70 C
     - high

The corners are defined in benches/crossings.toml, which includes the sign-off
configuration, so each row is judged against the specification's limit. `make
crossings` runs `signoff sim benches/crossings.toml BENCH --corner CORNER` for the
benches startup, stability, sh, gain, leakage and noise, and keeps every log in
build/crossings/. The figures below are from that run on the repaired core (shorter
input devices, 150 fF plate capacitor, 1.0 pF load, clamp released at +20.5 us). gain,
leakage and noise simulate the extracted core with the other blocks as schematics.
The figures are from that run on commit 3fad41e, whose circuits are those of commit
ad5ecd2, with the follower sinks on a bias of their own. The gain bench exits 1 at
slow_passives_low, because signoff sim prints every row at the corner it is given and
zero_level_typical (the project's 4 mV, held at tt only) reads 4.87 mV there.
stability uses the schematic halves, and startup and sh use only their own blocks. The
sh bench runs its droop row at the corner's supply and again at 1.62 V.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - startup.settle_us (at most 100)
     - 19.1
     - 28.5
     - 17.5
   * - reference current (nA)
     - 120.0
     - 77.6
     - 125.6
   * - stability.pm_reset_deg (at least 60)
     - 75.5
     - 69.6
     - 77.8
   * - stability.pm_integrate_deg (at least 60)
     - 89.3
     - 89.8
     - 89.2
   * - stability.a0_min_db (recorded)
     - 58.3
     - 74.6
     - 84.6
   * - stability.mirror_cut_pct (shared mirror with one input cut off)
     - 26.2
     - 35.8
     - 26.3
   * - gain (mV/pA, 1.6 to 2.4)
     - 2.263
     - 2.265
     - 1.686
   * - gain.zero_max_mv (the project's 6 mV)
     - 1.90
     - 4.87
     - 3.69
   * - leakage.leak_pa (at most 1)
     - 0.233
     - 0.006
     - 0.239
   * - leakage.int_level_v
     - 1.190
     - 1.180
     - 0.996
   * - noise.in_rms_pa (at most 1, stated at tt and slow)
     - 0.838
     - 0.791
     - 0.884
   * - noise.k_asf (follower and hold)
     - 0.969
     - 0.970
     - 0.974
   * - sh.droop_mv (the project's 0.1 mV)
     - 0.002
     - 0.0001
     - 0.0069 (0.0015 at 1.62 V)

Every row that the specification or the project states at these conditions is met.
At fast_low_supply the open-loop gain at the highest full-scale level (int at
1.18 V) falls to 58.3 dB. The folding sources run at about 0.24 V of saturation
voltage, and at 1.62 V the top of the swing leaves them little room. The figure is
recorded and not limited, because the rows that it stands for hold there: the gain is
2.263 mV/pA, 0.4% below the fast corner's. A linearity run at this crossing gave
0.088% of full scale on the core before the repairs (doc/noise.rst), and linearity was
not run at the crossings on the repaired core. The noise estimate at the crossings
is 0.79 to 0.88 pA, with the follower gain at 0.969 to 0.974, now that the noise bench
holds the follower gate at the level the clamp leaves (doc/failures.rst). The sh bench
keeps one output folder for its crossing runs, so the droop figures are read from the
rows that `make crossings` printed.

Overload detector and the redrawn core
--------------------------------------

`make crossings` was run again on commit 8fec408, with the core redrawn for the park
lines and the 10 um by 4 um inputs (extracted) and tia_ovr as a schematic, and with
tia_ovr's own bench added. The detector's thresholds and response at the crossings are
below, each threshold read as the level of int at its flag on a slow ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - High threshold while the clamp holds, from vcm (mV)
     - -8.9
     - -4.9
     - -7.3
   * - High threshold after the clamp release (V)
     - 1.226
     - 1.227
     - 1.335
   * - Low threshold (V)
     - 0.277
     - 0.275
     - 0.355
   * - Response to 2.5 nA, inside the window and while the clamp holds (us)
     - 0.19, 0.14
     - 0.38, 0.33
     - 0.14, 0.07

No over line rose in the gain bench's frames at 0 and 250 pA at any crossing
(overload_no_trip), and gain, output hold, leakage, hold droop, start-up and the reset
and integrating margins hold as before. The noise estimate is 0.604, 0.534 and 0.643 pA.
Two rows miss. parked_stability reads 26.8, 29.4 and 31.8 degrees at 10 MOhm, as it
does at the sign-off corners (signoff/pending). zero_level_typical, which is stated at tt
only, reads 4.89 mV at slow_passives_low against its 4 mV, under the 6 mV of the other
corners. The open-loop gain at the top of the swing is 58.3 dB at fast_low_supply,
74.9 dB at slow_passives_low and 84.9 dB at fast_passives_high.
