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
build/crossings/. The figures below are from that run of this version. gain, leakage
and noise simulate the extracted core with the other blocks as schematics. stability
uses the schematic halves, and startup and sh use only their own blocks. The leakage
bench has since moved to a 1 us supply ramp (doc/failures.rst), which took its nominal
figure at fast from 0.244 to 0.243 pA. The crossings were not rerun with it.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - startup.settle_us (at most 100)
     - 18.8
     - 28.5
     - 17.5
   * - reference current (nA)
     - 120.0
     - 77.6
     - 125.6
   * - stability.pm_reset_deg (at least 60)
     - 74.4
     - 67.9
     - 77.2
   * - stability.pm_integrate_deg (at least 60)
     - 89.5
     - 89.7
     - 89.4
   * - stability.a0_min_db (plan: 78)
     - 59.0
     - 75.0
     - 85.5
   * - gain (mV/pA, 1.6 to 2.4)
     - 2.274 to 2.275
     - 2.272
     - 1.689
   * - leakage.leak_pa (at most 1)
     - 0.243
     - 0.018
     - 0.243
   * - leakage.int_level_v
     - 1.161
     - 1.132
     - 0.984
   * - noise.in_rms_pa (at most 1, stated at tt and slow)
     - 1.073
     - 0.522
     - 0.626
   * - sh gain_600 (follower and hold)
     - 0.975
     - 0.975
     - 0.981
   * - sh droop_600_mv
     - 1.79
     - below 0.01
     - below 0.01

Every row that the specification states at these conditions is met. Three figures
are outside what the plan expects and stay listed in signoff/pending:

* At fast_low_supply the open-loop gain at the highest full-scale level (int at 1.16 V)
  falls to 59.0 dB, against 78 dB in the plan. The folding sources run at about 0.24 V
  of saturation voltage, and at 1.62 V the top of the swing leaves them too little
  room. The gain rows still hold there (2.274 mV/pA, 0.4% below the fast corner's
  2.283 mV/pA), and the 0 to 250 pA linearity at this crossing was 0.088% of full
  scale in the noise work (doc/noise.rst). At slow_passives_low the figure is 75.0 dB.
* At fast_low_supply the noise estimate is 1.07 pA. Its follower term is 0.91 pA,
  because the bench's operating point gives a follower gain (k_asf) of 0.108 there
  against 0.97 at every other corner. The follower gate floats in that operating
  point, with the clamp open, so the figure may come from the bench and not from the
  circuit. This was not traced further. The noise row is stated at tt and slow only.
* At fast_low_supply the hold bench reads 1.79 mV of droop on the 0.6 V step, measured
  at +108 us, the instant at which the next smp rises. The other levels and crossings
  droop by less than 0.01 mV. The cause was not traced.

The sh log at fast_low_supply was read from a separate run of the same command with
`--out build/sh_fls`, because the crossing runs of one bench share their output folder.
