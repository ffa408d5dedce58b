Mismatch
========

The offset rows hold their 30 fixed-seed samples in every sign-off run. Crosstalk, gain,
the overload and late-crossing cases, the overload detector and 10 kHz supply rejection
were also run over 10 fixed-seed mismatch samples at tt, once and outside CI, with `make
mismatch`, which runs `signoff sim signoff/dipico_tia.toml BENCH --corner tt --samples
10` and keeps the output in build/mismatch/. The figures below are from that run on
commit 20190c4, with the core redrawn for the park lines and the 10 um by 4 um inputs.
Every run simulates tia_core from its extracted netlist and the other blocks, tia_ovr
among them, as schematics. The nominal figures are those of `signoff run
signoff/dipico_tia.toml` on commit 8fec408, whose circuits are the same. The
late-crossing bench exits 1 in this run, because its row overload_late_step is missed
on the nominal circuit as well. Commit 70516eb then tied the start-level follower lines
of tia_ovr to vdd, which changes the first frames after power-up only, and the sweep was
not repeated on it.

Gain
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - lowest channel gain (mV/pA)
     - 1.945
     - 1.941 to 1.945
   * - highest channel gain (mV/pA)
     - 1.946
     - 1.946 to 1.951
   * - spread between channels (%)
     - 0.007
     - 0.13 to 0.31
   * - zero_max_mv, largest zero-current level (mV)
     - 2.89
     - 2.57 to 3.79
   * - hold_max_mv, held output through the next reset (mV)
     - 0.0107
     - 0.0102 to 0.0110
   * - false_trips, over lines that rose at 0 or 250 pA
     - 0
     - 0

Every sample stays inside the 1.6 to 2.4 mV/pA of the gain rows, and the channels of
one sample agree within 0.31%. The zero-current level stays under the project's 4 mV at
tt in every sample. With the inputs of 4 um by 1.5 um it reached 4.53 mV (commit
2fdd25a), and the larger inputs' smaller offsets bring it back.

Crosstalk
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - worst_reset_pct, worst of the twelve pairs for steps in the reset (%)
     - 0.067
     - 0.060 to 0.199
   * - worst_window_pct, channel 4 stepping inside the window (%)
     - 0.163
     - 0.120 to 0.227
   * - pair_spread_pct (%)
     - 0.058
     - 0.0032 to 0.130
   * - memory_pct (%)
     - 0.064
     - 0.0052 to 0.095

Every sample stays within 0.23% against the 0.5% limit. The nominal figures here are
from the nominal run of the sweep, with the crosstalk bench of commit 20190c4. The pairs
with channel 1 as the aggressor spread most (0.0008 to 0.199%) and set the spread and the
memory, because channel 1 stepped while tia_ovr's start-level lines were still charging
after power-up (doc/failures.rst), which commit 70516eb removed.

Overload
--------

Victims convert 125 pA in every case.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - whole_pct, whole-frame cases (%)
     - 0.38
     - 0.27 to 0.60
   * - the same, three channels at 2.5 nA (%)
     - 0.29
     - 0.15 to 0.60
   * - step_pct, a step to 2.5 nA crossing late (%)
     - 1.21
     - 0.59 to 1.51
   * - constant_pct, a constant current crossing in the last 12 us (%)
     - 0.23
     - 0.12 to 0.53
   * - after_pct, the frame after a whole-frame case (%)
     - 0.076
     - 0.068 to 0.198
   * - after_pct, the frame after a late crossing (%)
     - 0.022
     - 0.0088 to 0.209
   * - flag_errors, wrong over lines at the fall of smp
     - 0
     - 0

The plan asks for at most 1% over the samples for the whole-frame cases and 2% for the
late crossings, and every sample meets both. The late step misses the project's 1% on
the nominal circuit too (signoff/pending).

Overload detector
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - high threshold while the clamp holds, from vcm (mV)
     - -7.0
     - -19.4 to -2.3
   * - high threshold after the clamp release (V)
     - 1.282
     - 1.277 to 1.288
   * - low threshold (V)
     - 0.314
     - 0.300 to 0.337
   * - response to 2.5 nA inside the window (us)
     - 0.27
     - 0.07 to 0.45
   * - response to 2.5 nA while the clamp holds (us)
     - 0.21
     - 0.15 to 0.29
   * - response to -250 pA (us)
     - 0.52
     - 0.08 to 1.00

Each threshold is the level of int at its flag on a slow ramp, so the comparator's
offset and delay are in it. The spread of the high threshold while the clamp holds is
the comparator's offset, about 5 mV sigma. A valid int is more than 100 mV below it when
cds rises in every sample, and the gain bench raised no flag.

Supply rejection
----------------

psr_10k reads every frame against a ripple-free transient of the same parsed circuit,
which holds the same mismatch sample as the rippled transients. dev_mv is read as the
README's psr rows are, each held output less its own clamp level at +20 us, so it is not
the move of the held output alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 10 samples
   * - dev_mv, largest shift at any ripple phase (mV)
     - 0.625
     - 0.600 to 0.686
   * - sine_mv, amplitude of the fitted sinusoid (mV)
     - 0.624
     - 0.599 to 0.670
   * - common_mv, phase-independent part (mV)
     - 0.0012
     - 0.0019 to 0.035
   * - residual_mv, part that the fit leaves (mV)
     - 0.0078
     - 0.0010 to 0.0051
   * - drift_mv, ripple-free frame 1 to frame 2 (mV)
     - 0.0097
     - 0.015 to 0.558

At slow the held output alone moved by more than the 1 mV limit in a mismatch sample,
because tia_sh's clamp had not settled when cds fell. That case fails. It was seen in a
run of the held output at slow with fixed-seed samples on the extracted core, outside
`make mismatch` and the project's benches, and it stands in signoff/pending. The 10 kHz
figure is about five times that of the circuits of commit ad5ecd2 (0.129 mV nominal),
and its cause was not traced. The drift between two ripple-free frames reaches 0.56 mV
in one sample, which the start-level lines' slow charging may explain. It cancels in
the fit.
