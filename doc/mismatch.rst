Mismatch
========

The offset rows hold their 30 fixed-seed samples in every sign-off run. Crosstalk, gain,
overrange and 10 kHz supply rejection were also run over 10 fixed-seed mismatch samples
at tt, once and outside CI, with `make mismatch`, which runs
`signoff sim signoff/dipico_tia.toml BENCH --corner tt --samples 10` and keeps the
output in build/mismatch/. The figures below are from that run on the circuits of commit
9654812 (the overrange bench was added to the target in the same session and run the
same way). Every run simulates tia_core from its extracted netlist and the other blocks
as schematics. The figures are from commit 9654812, before the follower sinks had a
bias of their own and before the electrode currents stepped inside the reset, and they
were not rerun.

Gain
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - lowest channel gain (mV/pA)
     - 1.948
     - 1.941 to 1.949
   * - highest channel gain (mV/pA)
     - 1.948
     - 1.945 to 1.954
   * - spread between channels (%)
     - 0.002
     - 0.09 to 0.30
   * - zero_max_mv, largest zero-current level (mV)
     - 3.48
     - 2.42 to 5.45

Every sample stays inside the 1.6 to 2.4 mV/pA of the gain rows, and the channels of
one sample agree within 0.30%. The zero-current level, which the project holds to 4 mV
at tt on the nominal circuit, reaches 5.45 mV in the worst sample, because the offset
of each channel's loop adds to the settling left at the clamp release.

Crosstalk
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - worst_pct, worst of the twelve pairs (%)
     - 0.078
     - 0.074 to 0.081
   * - pair_spread_pct (%)
     - 0.027
     - 0.022 to 0.038
   * - memory_pct (%)
     - 0.0093
     - 0.0038 to 0.040

Every sample stays within 0.09% against the 0.5% limit.

Overrange
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - one_pct, other channels with one channel at 2.5 nA or -250 pA (%)
     - 0.075
     - 0.90 to 2.45
   * - two_high_pct, the other two channels with two at 2.5 nA (%)
     - 78.2
     - 55.4 to 92.4
   * - recovery_one_pct, the frame after one overranged channel (%)
     - 0.26
     - 0.23 to 20.2
   * - recovery_two_pct, the frame after two overranged channels (%)
     - 0.30
     - 0.22 to 101.0

The overrange rows of the project's configuration hold on the nominal circuit at every
corner, but not over mismatch. With one input cut off, every live input carries a fifth
more current, and a mismatched folding source or sink then gives each channel a
slightly different offset in that frame. A change of about 0.09 mV at the summing node
is already 1% of a 125 pA reading after the factor of about 28 from the summing node to
int. The best sample reads 0.90% and the worst 2.45%, and the frame after an overranged
one is off by up to 20% in the worst sample. This stays open in signoff/pending. A per-channel
overload reset that keeps the overranged loop closed would remove the cause, and was not
built.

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
     - 0.117
     - 0.131 to 0.408
   * - sine_mv, amplitude of the fitted sinusoid (mV)
     - 0.114
     - 0.123 to 0.279
   * - common_mv, phase-independent part (mV)
     - 0.0035
     - 0.0007 to 0.129
   * - residual_mv, part that the fit leaves (mV)
     - 0.0001
     - 0.0008 to 0.037
   * - drift_mv, ripple-free frame 1 to frame 2 (mV)
     - 0.0036
     - 0.0015 to 0.032

Every sample stays below 0.41 mV against the 1 mV limit.
