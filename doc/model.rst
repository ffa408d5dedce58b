Real-number model
=================

model/dipico_tia_model.sv is a real-number SystemVerilog model of the four channels,
written for Icarus Verilog (``iverilog -g2012``). It contains the sequencer
rtl/tia_seq.sv, or its gate netlist, which drives the model's rst, mid, smp and cds
exactly as it drives the switches of the macro. The integration window is therefore the
sequencer's own, from the fall of cds to the fall of smp.

Ports
-----

The ports follow dipico_tia.

=================  =========  ===========================================================
Port               Type       Function
=================  =========  ===========================================================
vdd, vss, vcm      real (V)   supplies and electrode potential; outputs are referred to
                              vss, and vdd and vcm do not enter the equations
el1 to el4         real (pA)  electrode currents, oxidation positive
out1 to out4       real (V)   sampled outputs
clk, rst_n         logic      clock and asynchronous reset of the sequencer
phi_rst, phi_smp   logic      reset and sample requests
=================  =========  ===========================================================

Equations
---------

The electrode currents are taken as constant between their events. Over the window
of frame n, channel k integrates its own current less its leakage, plus the crosstalk of
the other channels' charge, so that the swing of int is

.. math::

   s_{n,k} = \frac{1}{C_k} \int_{win} (I_k - I_{leak,k})\,dt
           + \sum_{j \ne k} x_{kj} \frac{1}{C_j} \int_{win} I_j\,dt

When smp falls, the offset and the memory of the previous frame are added, and the
output holds

.. math::

   out_k = V_{level,k} + a_k \left( s_{n,k} + V_{off,k} + m_k s_{n-1,k}
           + \frac{i_{noise} t_{win}}{C_k} N_n \right)

where a_k is the hold divider times the follower gain, V_level,k the held output at zero
swing, and N_n a seeded standard normal draw. While cds is high the output sits at
V_level,k, and during the window it follows V_level,k + a_k times the running charge
terms. The model's gain is a_k t_win / C_k, which is 1.95 mV/pA with the nominal
parameters (40 fF, 0.975, 80 us).

Parameters
----------

The nominal values are module parameters (CINT_FF, HOLD_GAIN, LEVEL_V, NOISE_PA, SEED).
The file given with ``+params=FILE`` overrides them per channel, one ``name = number``
a line, and an unknown name or a garbled line stops the simulation. With
``+print_params`` the model prints every value that it uses.

===============================  ======  ==============================================
Parameter                        Unit    Source (model bench)
===============================  ======  ==============================================
``cint_ff_chK``                  fF      integrators: 250 pA times 80 us over the swing
                                         of int in the driven frame, less the frame before
``leak_pa_chK``                  pA      integrators: slope of int over the last 40 us of
                                         the zero-current window, times C_int
``offset_mv_chK``                mV      integrators: swing of the zero-current frame less
                                         the leakage's share
``memory_pct_chK``               %       integrators: the frame after the driven frame,
                                         against the frame before, per driven swing
``xtalk_pct_chK_from_chJ``       %       integrators: swing of channel K while J alone is
                                         driven, per swing of J
``hold_gain_chK``                        hold: slope of the held output over the swing of
                                         int, fitted over one flat frame and three ramps
``level_v_chK``                  V       hold: the same fit at zero swing
``noise_pa``, ``seed``           pA rms  0 in the gain comparison; the replay's own
===============================  ======  ==============================================

Model bench
-----------

model/model_bench.py is the command bench ``model`` of signoff/dipico_tia.toml and
runs at every corner. It runs three ngspice transients, each on one thread with gmin at
1e-15 S and reltol at 1e-4, with the switch lines driven from the bench phases
(benches/phases.inc) through the kit's buf_4 line drivers:

* integrators (model/integrators.sp): tia_ref, tia_bias and the extracted tia_core, each
  int loaded by its tia_sh, wired by the deck itself and probed at int;
* hold (model/hold.sp): tia_ref, tia_bias and one tia_sh, whose int is driven through
  100 kOhm and 0.55 pF from the start level to 0.47, 0.70, 0.93 and 1.16 V;
* macro (model/macro.sp): the analog top tia_afe on the same frames as the integrators,
  read at out1 to out4 at +105 us.

The integrators and the macro run ten frames. Frame 0 follows power-up, frame 1 is at
zero current, channel K alone carries 250 pA in frame 2K, and the frame after it is at
zero again. Each current steps between +1 and +2 us of its frame, clear of both window
edges, and int is read 0.1 us ahead of the clamp release and of the opening of smp.
The model then runs the same frames in Icarus (model/tb_model_frames.sv) with the
parameters just extracted. Each channel's gain is its driven frame's output less the
frame before, over 250 pA, for the model and the transistors alike.
``gain_error_pct`` is the worst channel's difference in percent, judged against the
specification's 3%. The bench exits non-zero when a simulation fails or a reading is
missing or cannot be parsed.

The figures below come from the model bench of the clean-clone CI run of commit
ad5ecd2 (its command.log at tt, slow and fast). tia_core is the extracted core
(capacitance only) and the other blocks are schematics. The four tia_sh of the
schematic are equal, so the hold's two figures apply to every channel.

=============================  ================  ================  ================
Figure (model bench)           tt                slow              fast
=============================  ================  ================  ================
cint_ff                        40.021 to 40.022  46.384 to 46.386  34.271 to 34.272
leak_pa                        -0.0030           -0.0024           -0.239
offset_mv                      -0.62 to -0.56    -2.77 to -2.60    -0.15 to -0.13
memory_pct                     -0.003 to 0.000   -0.023 to -0.018  -0.001 to 0.001
xtalk_pct (12 pairs)           -0.063 to -0.060  -0.053 to -0.047  -0.067 to -0.065
hold_gain                      0.97515           0.97969           0.97369
level_v                        0.29708           0.26521           0.34135
model gain (mV/pA)             1.9492 to 1.9493  1.6897            2.2729
macro gain (mV/pA)             1.9492            1.6889 to 1.6890  2.2729
gain_error_pct                 0.0012            0.042             0.0023
worst channel                  3                 1                 4
bench run time                 193 s             176 s             169 s
=============================  ================  ================  ================

A negative leakage is charge that the node gains, as an oxidation current would give.
The crosstalk is the same within 0.006 percentage points for every pair, so it comes
from the shared half and the shared lines rather than from any one neighbour.

Spike replay
------------

model/replay.py replays one second (10000 frames) of amperometric spikes on all four
channels through the model in Icarus (model/tb_replay.sv), with seeded noise of
0.829 pA rms input-referred. That is the noise estimate at tt on the extracted core of
commit 9654812, and the CI run of commit ad5ecd2 gives 0.832 pA.
Each spike has a foot, a linear rise and an exponential decay, and its current is
applied in 5 us steps taken at their midpoints. The figures are typed in from "High-Density
Neurochemical Microelectrode Array to Monitor Neurotransmitter Secretion":

=============  =============================================  ==========================
Channels       Cells and figures                              Source
=============  =============================================  ==========================
1 to 3         SH-SY5Y: 333 events in 42 s, amplitudes 9.6     Section 5.5.3
               to 1487 pA with a mean of 132.4 pA,
               half-width 1.26 ms
4              PC-12 control: amplitude 1.30 pA, half-width   Section 6.4
               7.33 ms
=============  =============================================  ==========================

The SH-SY5Y amplitudes reach 1487 pA, six times the macro's full scale, so the train is
scaled by 250/1487 and the largest recorded spike reaches 250 pA. The amplitudes are
log-normal with the recorded mean and a log spread of 0.87, which puts the recorded
extremes near three sigma from the median for 333 events, and they are clipped to the
recorded range before scaling. The PC-12 rate of that work would put almost no spike in
one second, so channel 4 takes the SH-SY5Y rate. The foot (a tenth of the peak for half
a half-width) and the rise (a fifth of a half-width) are assumed, because the work gives
no figures for them. The decay is chosen to give the half-width, and each spike ends
after six decay constants. An unscaled mean SH-SY5Y spike carries 0.240 pC, against the
mean quantal size of 0.288 pC in Section 5.5.3. Spikes on one channel never overlap,
and the intervals keep the recorded mean rate.

The recovered charge of a spike is the sum of its frames' outputs less the channel's
baseline (the mean of the frames that none of its spikes touches), divided by the
channel's gain from the model's parameters and multiplied by the 100 us frame. The
figures are from the model with the parameters of the extracted core at tt, in the
`make replay` run on commit 3f76b84, which first runs ``signoff sim
signoff/dipico_tia.toml model --corner tt --out build/sim_model_tt`` (seed 1). The model
bench of the CI run of commit ad5ecd2 prints the same figures at tt.

=============  ======  ======================  ==========  ===========
Channels       Spikes  Charge injected (fC)    Mean error  Worst error
=============  ======  ======================  ==========  ===========
1              8       10.7 to 97.6            -0.71%      -11.7%
2              8       17.7 to 221.0           -0.80%      +3.4%
3              4       17.9 to 33.0            +0.45%      +2.8%
4              6       13.7                    +4.1%       +14.5%
all            26                              +0.56%      +14.5%
=============  ======  ======================  ==========  ===========

The error is set by the noise. A PC-12 spike spans about 615 frames, and 0.829 pA per
frame over that span is about 2.1 fC rms against its 13.7 fC. The worst SH-SY5Y error
belongs to the smallest spike (10.7 fC). At slow and fast the CI run's model bench gives the same
mean errors within 0.03 percentage points and the same worst errors within 0.12,
because the noise is input-referred and each corner's readings are converted with its
own gain. ``make replay`` runs the model bench at tt
and then the replay, which prints every spike and plots the second. doc/replay.png is
generated that way, and its title names the run and the version that made it.

Planted fault
-------------

tests/faults/sh_clamp_on_rst.patch wires the clamp port of channel 3's tia_sh in the
analog top to rst in place of cds. The block simulations wire the blocks themselves and
do not see it. In the macro the clamp then closes with every reset, so the next frame's
reset pulls the held follower gate back to vcm at +102.5 us and out3 reads the clamp
level at +105 us. The window did start at the reset's opening, but that shows only
before +102.5 us (out3 at +102.4 us of its driven frame was 0.847 V at tt, where the
model holds 0.784 V). Those figures and the gain bench's, which misses gain_min with the
fault as well (-0.550 mV/pA at tt), come from a patched copy of commit 76ae2c8, and the
function rows were not run on it. The table below is from the fault check of the CI run
of commit ad5ecd2, which caught the fault on spec:model_gain at every corner.

==============================  ========  ========  ========
Figure (model bench, fault)     tt        slow      fast
==============================  ========  ========  ========
macro gain, channel 3 (mV/pA)   0.0286    0.100     0.00614
gain_error_pct                  6723      1585      36910
==============================  ========  ========  ========
