Mismatch
========

The offset rows hold their 30 fixed-seed samples in every sign-off run. Crosstalk, gain,
overrange and 10 kHz supply rejection were also run over 10 fixed-seed mismatch samples
at tt, once and outside CI, with `make mismatch`, which runs
`signoff sim signoff/dipico_tia.toml BENCH --corner tt --samples 10` and keeps the
output in build/mismatch/. The figures below are from that run on commit 2fdd25a, whose
circuits are those of commit ad5ecd2. Every run simulates tia_core from its extracted
netlist and the other blocks as schematics. The nominal figures are those of the
clean-clone CI run of commit ad5ecd2. The overrange bench exits 1 in this run, because
its row overrange_one is missed on the nominal circuit as well.

Gain
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - lowest channel gain (mV/pA)
     - 1.948
     - 1.940 to 1.947
   * - highest channel gain (mV/pA)
     - 1.948
     - 1.947 to 1.952
   * - spread between channels (%)
     - 0.001
     - 0.05 to 0.50
   * - zero_max_mv, largest zero-current level (mV)
     - 3.51
     - 2.63 to 4.53
   * - hold_max_mv, held output through the next reset (mV)
     - 0.0137
     - 0.0119 to 0.0145 (channel 1)

Every sample stays inside the 1.6 to 2.4 mV/pA of the gain rows, and the channels of
one sample agree within 0.50%. The zero-current level, which the project holds to 4 mV
at tt on the nominal circuit, reaches 4.53 mV in the worst sample, because the offset
of each channel's loop adds to the settling left at the clamp release.

Crosstalk
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - worst_pct, worst of the twelve pairs (%)
     - 0.063
     - 0.060 to 0.070
   * - pair_spread_pct (%)
     - 0.0011
     - 0.0013 to 0.022
   * - memory_pct (%)
     - 0.0097
     - 0.0031 to 0.027

Every sample stays within 0.071% against the 0.5% limit.

Overrange
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - one_pct, other channels with one channel at 2.5 nA or -250 pA (%)
     - 1.09
     - 0.68 to 3.35
   * - two_high_pct, the other two channels with two at 2.5 nA (%)
     - 76.6
     - 50.1 to 90.6
   * - recovery_one_pct, the frame after one overranged channel (%)
     - 0.065
     - 0.025 to 42.7
   * - recovery_two_pct, the frame after two overranged channels (%)
     - 0.25
     - 0.032 to 101.3

overrange_one is missed on the nominal circuit (signoff/pending), and mismatch spreads it
further. With one input cut off, every live input carries a fifth more current, and a
mismatched folding source or sink then gives each channel a slightly different offset in
that frame. A change of about 0.09 mV at the summing node is already 1% of a 125 pA
reading after the factor of about 28 from the summing node to int. The best sample reads
0.68% and the worst 3.35%. In the frame after an overranged one, the overranged channel
itself reads up to 42.7% off in the worst sample (after_pct_41), while the other channels
stay within 0.24%. A per-channel overload reset that keeps the overranged loop closed
would remove the cause, and was not built.

Supply rejection
----------------

psr_10k reads every frame against a ripple-free transient of the same parsed circuit,
which holds the same mismatch sample as the rippled transients.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - dev_mv, largest shift at any ripple phase (mV)
     - 0.129
     - 0.120 to 0.206
   * - sine_mv, amplitude of the fitted sinusoid (mV)
     - 0.119
     - 0.120 to 0.181
   * - common_mv, phase-independent part (mV)
     - 0.0099
     - 0.0008 to 0.110
   * - residual_mv, part that the fit leaves (mV)
     - 0.0005
     - 0.0003 to 0.063
   * - drift_mv, ripple-free frame 1 to frame 2 (mV)
     - 0.0025
     - 0.0015 to 0.103

Every sample stays below 0.21 mV against the 1 mV limit.
