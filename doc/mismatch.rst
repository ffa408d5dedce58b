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

The first run of the crosstalk samples shared the machine with a sign-off run, and 8
of its 10 samples ran past the bench's time limit of that version (15 minutes), so
only samples 2 and 7 gave figures. They read 0.047% and 0.046% (worst_pct), with
memory_pct at 0.029% and 0.018%, against 0.044% and 0.020% nominal. A second run of
all ten samples was started for this record; its result is in build/mismatch/ of the
working tree and is not yet entered here.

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
