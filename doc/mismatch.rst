Mismatch
========

The offset rows hold their 30 fixed-seed samples in every sign-off run. Crosstalk, gain
and 10 kHz supply rejection were also run over 10 fixed-seed mismatch samples at tt,
once and outside CI, with `make mismatch`, which runs
`signoff sim signoff/dipico_tia.toml BENCH --corner tt --samples 10` and keeps the
output in build/mismatch/. Every run simulates tia_core from its extracted netlist and
the other blocks as schematics. psr_10k runs at ripple phase 0 alone, because each run
already reads the worst phase.

Gain
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - lowest channel gain (mV/pA)
     - 1.954
     - 1.945 to 1.954
   * - highest channel gain (mV/pA)
     - 1.954
     - 1.955 to 1.961
   * - spread between channels (%)
     - 0.01
     - 0.13 to 0.82

Every sample stays inside the 1.6 to 2.4 mV/pA of the gain rows, and the channels of
one sample agree within 0.82%.

Crosstalk
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - worst_pct, worst of the twelve pairs (%)
     - 0.043
     - 0.018 to 0.096
   * - pair_spread_pct (%)
     - 0.004
     - 0.003 to 0.067
   * - memory_pct (%)
     - 0.036
     - 0.023 to 0.058

Every sample stays within 0.1% against the 0.5% limit. Under mismatch the twelve pairs
no longer agree, because the coupling through the shared tail no longer cancels. These
figures are from `signoff sim signoff/dipico_tia.toml crosstalk --corner tt --samples 10
-j 5 --out build/mm_crosstalk2`, where every run took 153 to 239 s. The overrange cases
are now in the linearity bench, which was not run over mismatch. On the previous
crosstalk bench (victims at 125 pA, six frames an aggressor, overrange on channel 1) the
other channels moved by 0.06 to 0.31 mV, 22.7 to 32.8 mV and 1.20 to 4.50 mV over the same
samples for 500 pA, 2.5 nA and -250 pA on channel 1, against 0.05, 26.2 and 0.82 mV
nominal.

Supply rejection
----------------

psr_10k reads every frame against a ripple-free transient of the same parsed circuit,
which holds the same mismatch sample as the rippled transients. The figures below are
from `signoff sim signoff/dipico_tia.toml psr_10k --corner tt --samples 10 --at
ripple_phase=0 -j 2 --out build/psr_mm`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - dev_mv, largest shift at any ripple phase (mV)
     - 0.494
     - 0.493 to 0.581
   * - sine_mv, amplitude of the fitted sinusoid (mV)
     - 0.488
     - 0.466 to 0.526
   * - common_mv, phase-independent part (mV)
     - 0.006
     - 0.008 to 0.163
   * - residual_mv, part that the fit leaves (mV)
     - 0.013
     - 0.003 to 0.125
   * - drift_mv, ripple-free frame 1 to frame 2 (mV)
     - 0.013
     - 0.004 to 0.115

Every sample stays below 0.6 mV against the 1 mV limit. Sample 2 gives the largest
figures in every row. Its channel 3 moves by 0.115 mV from frame 1 to frame 2 without
ripple and does not follow the fitted sinusoid (its shift at 270 degrees reads
+0.116 mV where the other channels read -0.36 to -0.38 mV), so that sample's figure is
uncertain by about 0.1 mV. Without sample 2, dev_mv spans 0.493 to 0.536 mV and
residual_mv stays below 0.012 mV. The bench of the previous version gave 2.9 to 25.9 mV
over the same samples, which was the offset between its two copies of the analog top.
