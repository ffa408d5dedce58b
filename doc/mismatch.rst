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
     - 0.044
     - 0.017 to 0.061
   * - pair_spread_pct (%)
     - 0.003
     - 0.004 to 0.044
   * - memory_pct (%)
     - 0.020
     - 0.012 to 0.037
   * - other channels' move, channel 1 at 500 pA (mV)
     - 0.05
     - 0.06 to 0.31
   * - the same at 2.5 nA (mV)
     - 26.2
     - 22.7 to 32.8
   * - the same at -250 pA (mV)
     - 0.82
     - 1.20 to 4.50

Every sample stays within 0.061% against the 0.5% limit. Under mismatch the twelve
pairs no longer agree, because the coupling through the shared tail no longer
cancels, and the overrange figures grow as the design review's R7 expects. These
figures are from a second run (`signoff sim signoff/dipico_tia.toml crosstalk --corner
tt --samples 10 --out build/mm_crosstalk`). In the first run of `make mismatch`, 8 of
the 10 samples ran past the time limit of that version (15 minutes) while a sign-off run
shared the machine. Both runs used the crosstalk bench as it was then, with victims at
125 pA, six frames for each aggressor and the overrange cases on channel 1. The bench
now steps every channel from 25 to 225 pA four frames apart, and the overrange cases are
in the linearity bench. Neither was rerun over mismatch.

Supply rejection
----------------

The 10 kHz bench reads every frame against a ripple-free copy of the analog top in the
same deck. Under mismatch the two copies draw their own devices, so the reading holds
the difference of their offsets and not the supply rejection. The run gave dev_mv of
2.9 to 25.9 mV over the 10 samples, against 0.484 mV nominal. In sample 1 the clamp
levels of the two copies differ by 8.1 mV, and in sample 2 by 5.0 mV. The bench cannot give a mismatch figure in
this form. Reading each frame against a second transient of the same sample with the
ripple set to zero (alterparam keeps the sample's mismatch) would, at twice the
simulation time, and is listed as open in signoff/pending.
