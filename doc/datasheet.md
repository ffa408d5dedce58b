# dipico-tia datasheet

dipico-tia is a four-channel picoampere readout macro for a CMOS neurochemical sensor
chip in SKY130 at 1.8 V. It holds four electrodes at vcm = 0.8 V and converts their
oxidation currents of 0 to 250 pA into sampled voltages at about 1.95 mV/pA. Each
channel is a capacitive transimpedance integrator on one inverting half of a
half-shared folded-cascode OTA, followed by a correlated double sampling (CDS) hold and
an NMOS source follower. Frames last 100 us, of which 80 us are integrated. The macro
has no trim, so every figure is untrimmed.

The OTA and the four integrators (tia_core) are drawn in Magic by layout/tia_core.tcl
and simulated from their extraction (capacitance only). tia_ref, tia_bias and tia_sh
are simulated as schematics with junction areas and estimated wire loads. The sequencer
tia_seq is placed and routed from rtl/tia_seq.sv by the stock OpenROAD flow
(doc/flow.rst), and its final netlist is simulated on the kit's standard-cell SPICE.

The figures of this datasheet are those of the circuits of commit ad5ecd2, with inputs
of 4 um by 1.5 um and without the overload detector tia_ovr. The present macro parks an
overranged channel through tia_ovr and has inputs of 10 um by 4 um, and README.md gives
its figures with their run.

## Block diagram

```
 vdd ──────────────────────────────────────────────────────────────────────────────
        ┌─────────┐ iref ┌──────────┐ vbn vbnc vbp vbpc vbc   vbsf
        │ tia_ref │─────▶│ tia_bias │──────────┬─────────────────┐
        └─────────┘      └──────────┘          ▼                 ▼
              ┌────────────── tia_core ─────────────────────┐
 vcm ────────▶│ tia_ota: shared half (gate at vcm, tail,     │
              │          mirror) and four inverting halves   │
 el1 ──┬─────▶│ tia_int 1: Cint, C_L, T-switch, start level ─│── int1 ─▶ tia_sh ─▶ out1
 1 pF ═╡      │ tia_int 2 to 4, the same                     │── int2..4 ─▶ tia_sh ─▶ out2..4
(bench)       └──────────────────────────────────────────────┘
 clk rst_n phi_rst phi_smp ──▶ tia_seq ──▶ buf_4 ──▶ rst mid smp cds
```

| Block | Function |
|---|---|
| tia_ref | subthreshold beta-multiplier reference with its start-up circuit, about 100 nA |
| tia_bias | cascoded nanoamp mirrors for the OTA and the follower sinks |
| tia_ota | shared half at vcm (tail and 1:2 mirror) and four cascoded inverting halves |
| tia_int | 40 fF MIM integration capacitor, 1.0 pF load, T-switch reset and start-level capacitor |
| tia_sh | CDS hold (200 fF series, 150 fF plate) and a source follower in its own p-well |
| tia_seq | synchronises the two requests and counts the 80-cycle window |
| buf_4 | the kit's line drivers for rst, mid, smp and cds |

Oxidation current leaves the summing node, so int rises from its reset level by
I t / C_int. The hold capacitor is clamped to vcm on the follower side while int
settles after the reset. The clamp then releases and the follower input rises from vcm
as charge accumulates, so the reset level and its noise cancel.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the chip's logic |
| vcm | input | electrode potential, 0.8 V |
| el1 to el4 | input | electrodes (summing nodes), oxidation current leaves the node |
| out1 to out4 | output | sampled outputs, each driving up to 2 pF |
| clk | input | 1 MHz clock, with the edges given under operating conditions |
| rst_n | input | asynchronous reset, active low |
| phi_rst | input | reset request, high in cycles 0 to 3 of each frame |
| phi_smp | input | sample request, its rise in cycle 6 starts the sample sequence |

## Frame timing

tia_seq synchronises both requests through two flops and an output register, so its
outputs follow each request edge by about 2.5 us. Times are from the rise of phi_rst.

| Signal | High | Function |
|---|---|---|
| rst | +2.5 to +6.5 us | T-switch closed, Cint shorted, OTA at unity gain |
| mid | except +1.5 to +7.5 us | T-switch middle node tied to vcm |
| smp | +8.5 to +100.5 us, 92 cycles | hold capacitor tracks int, after its plate is taken to vcm for about 0.9 us |
| cds | +8.5 to +20.5 us, 12 cycles | follower side of the hold capacitor clamped to vcm |

The window runs from the fall of cds to the fall of smp and is 80 clock cycles long.
The frame bench reads window_min_us and window_max_us of 80.000 us at every corner. The
fall of phi_smp is not used. int settles for 14 us between the reset release and the
clamp release.

Each output holds its sample from +102.5 us until the next rise of smp at +108.5 us,
which gives a valid time of 6 us. Over that time a held full-scale output moves by at
most 0.0137 mV at tt, 0.0094 mV at slow and 0.0147 mV at fast, the next frame's reset
included (output_hold, hold_max_mv of the gain bench, extracted core, CI). The follower
sinks are biased from a pmos diode of their own in tia_bias, so the swing of the OTA's
folding nodes at the reset does not reach them. A converter can therefore sample
anywhere in the valid time, and the benches read the outputs at +105 us.

rst_n must be asserted before clk stops or the requests pause. A clock that stops
inside the window leaves smp high and rst low, so every int runs into its rail and every
electrode drifts at I / 1.2 pF. While rst_n is low the integrators are held in reset
with their electrodes at vcm, smp and cds are low, and each hold keeps its last sample.
The frame bench releases rst_n 12 us after power-up and reads the second and third
frames after it. A restart with the supply kept up was not simulated.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Electrode potential vcm | 0.8 V, driven through 10 kOhm in the benches |
| Electrode | 1 pF to ground, current steps of 1 us, taken inside the reset (+2.5 to +3.5 us) between frames |
| Output load | 2 pF each |
| Clock | 1 MHz, edges of 0.2 ns as simulated |

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow | ss | 1.62 V | 0 C | high |
| fast | ff | 1.98 V | 70 C | low |

With 2 ns clock edges the frame bench on the flow's netlist read windows of 75 to 83 us,
for a cause that is not settled (doc/failures.rst), so 0.2 ns is the only clock edge
given. doc/crossings.rst gives the figures at the other pairings that these ranges
allow.

## Runs

Each figure below names its run from this table. Unless a row says otherwise it comes
from the CI run, with tia_core simulated from its extracted netlist and the other blocks
as schematics. Commit 3f76b84 has the analog circuits of commit ad5ecd2, whose sequencer
netlist has four fewer delay cells (doc/flow.rst).

| Run | Command | Circuits of |
|---|---|---|
| CI | `signoff run signoff/dipico_tia.toml` and `signoff run signoff/tia_core.toml`, made by the clean-clone .ci/run, with the model and flow benches (doc/model.rst, doc/flow.rst) | commit ad5ecd2 |
| power | `make power`, which runs `signoff sim benches/power.toml power --corner tt` | commit ad5ecd2 |
| transfer | `make transfer-png`, which runs the linearity bench at tt | commit 3f76b84 |
| frame plot | `make frame-png`, which runs the frame bench at tt | commit ad5ecd2 |
| area | `make area`, tools/block_area.py on ip/*.spice | commit 3f76b84 |
| replay | `make replay`, the model bench at tt and then model/replay.py (doc/model.rst) | commit 3f76b84 |
| mismatch | `make mismatch`, 10 fixed-seed samples at tt (doc/mismatch.rst) | commit 2fdd25a |
| crossings | `make crossings` (doc/crossings.rst) | commit 3fad41e |
| settling | a scratch copy of the gain bench that saved the outputs, zero current | commit 9654812 |

Commits 2fdd25a and 3fad41e have the circuits of commit ad5ecd2. The settling run
predates the follower bias of its own and the current steps inside the reset, and it
was not repeated. The stability rows use the
schematic halves, because their probe needs the input gates on a node of their own.
core_stability repeats them on the extracted core.

## Characteristics

The limits of this table are the specification's.

| Row | Limit | Result | Where | Source | Run, bench |
|---|---|---|---|---|---|
| function_typical | at most 5% | 3.38% | tt | extracted core | CI, frame |
| function | at most 20% | 16.4% | worst of three, slow (tt 3.38%, fast 13.5%) | extracted core | CI, frame |
| gain_min | at least 1.6 mV/pA | 1.681 mV/pA | slow | extracted core | CI, gain |
| gain_max | at most 2.4 mV/pA | 2.273 mV/pA | fast (tt 1.948 mV/pA) | extracted core | CI, gain |
| crosstalk | at most 0.5% | 0.066% | fast (tt 0.063%, slow 0.053%) | extracted core | CI, crosstalk |
| psr_1k | at most 1 mV | 0.113 mV | fast (tt 0.113 mV, slow 0.086 mV) | extracted core | CI, psr_1k |
| psr_10k | at most 1 mV | 0.160 mV | fast, worst of four ripple phases (tt 0.129 mV, slow 0.096 mV) | extracted core | CI, psr_10k |
| leakage | at most 1 pA | 0.240 pA | fast | extracted core | CI, leakage |
| offset_ch1 to offset_ch4 | sigma at most 5 mV | 1.96 to 2.17 mV | tt, 30 samples | extracted core | CI, offset |
| noise (estimate) | at most 1 pA rms | 0.832 pA rms | tt (slow 0.829) | extracted core | CI, noise |
| power | at most 20 uW | 17.7 uW | tt (slow 12.0 uW, fast 25.8 uW) | extracted core | CI, frame |
| stability_reset | at least 60 deg | 70.7 deg | slow (tt 77.0, fast 76.8) | schematic | CI, stability |
| stability_integrate | at least 60 deg | 89.2 deg | tt | schematic | CI, stability |
| core_stability | at least 60 deg | 69.4 deg | slow, reset (tt 74.0, fast 73.3) | extracted core | CI, core |
| startup | at most 100 us | 28.5 us | slow | schematic | CI, startup |
| linearity (stretch) | at most 0.5% FS | 0.0069% FS | tt | extracted core | CI, linearity |
| noise_stretch (stretch) | at most 0.5 pA rms | 0.832 pA rms, missed | tt | extracted core | CI, noise |
| model_gain | at most 3% | 0.042% | slow (tt 0.0012%, fast 0.0023%) | model against extracted core | CI, model |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | RTL and gate netlist | Icarus | CI, logic |
| flow_violations | 0 | 0 | sky130hd | flow | CI, flow |
| flow_slack_slow | at least 0 ns | 0.562 ns | slow, 5% derate | flow | CI, flow |
| flow_slack_fast | at least 0 ns | 0.114 ns | fast, 5% derate | flow | CI, flow |
| flow_derate | at least 5% | 5% | | flow | CI, flow |

The project's configuration adds rows for the zero-current level, overrange and hold,
with limits of its own.

| Row | Limit | Result | Where | Source | Run, bench |
|---|---|---|---|---|---|
| zero_level_typical | at most 4 mV | 3.51 mV | tt | extracted core | CI, gain |
| zero_level | at most 6 mV | 4.16 mV | slow (fast 4.14 mV) | extracted core | CI, gain |
| overrange_one | at most 1% | 1.72%, missed | fast (tt 1.09%, slow 1.12%) | extracted core | CI, overrange |
| overrange_recovery_typical | at most 2.5% | 0.065% | tt | extracted core | CI, overrange |
| overrange_recovery | at most 5% | 0.19% | slow (fast 0.029%) | extracted core | CI, overrange |
| hold_droop | at most 0.1 mV | 0.0088 mV | fast (tt 0.0015 mV, slow 0.0001 mV) | schematic | CI, sh |
| output_hold | at most 0.2 mV | 0.0147 mV | fast (tt 0.0137 mV, slow 0.0094 mV) | extracted core | CI, gain |
| hold_droop_low_supply | at most 0.1 mV | 0.0020 mV | fast at 1.62 V | schematic | CI, sh |

Other figures of the CI run are listed below.

| Figure | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|
| Open-loop gain over the swing, least (dB) | 83.6 | 79.8 | 85.0 | schematic | stability |
| Reference current (nA) | 99 | 78 | 126 | schematic | startup |
| Summing-node capacitance (pF) | 1.069 | | | extracted core | noise |
| Integrating loop time constant (us) | 2.2 | 2.8 | | extracted core | noise |

## Transfer curve

Over 0 to 250 pA the sampled step of channel 1 deviates from its best-fit line by at
most 0.0069% of full scale, with a slope of 1.9491 mV/pA and an intercept of -3.44 mV
(extracted core, tt, transfer run). The other channels carry 125 pA meanwhile. The
largest deviation is at 0 pA.

![Transfer curve of channel 1 at tt](transfer.png)

Sampled step of channel 1 against its input current, with the best-fit line and the
deviation from it in percent of full scale (extracted core, tt, benches/linearity.sp,
transfer run, plotted by tools/plot_transfer.py).

## Zero-current level

With no electrode current each output reads slightly below its clamp level, by 3.51 mV
at tt, 4.16 mV at slow and 4.14 mV at fast (zero_max_mv of the gain bench, extracted
core, CI). In the settling run at tt about 1.6 mV of it was the charge of the sample
switch opening onto the 150 fF plate at the fall of smp, and most of the rest was
settling left at the clamp release. The level cancels in any reading taken against a
zero-current frame of the same channel. Over 10 mismatch samples at tt it ranged from
2.63 to 4.53 mV (mismatch run).

## Hold

Once smp falls the hold plate and the follower gate float as one island. Over the
output's hold time (+102.5 to +108.5 us) the output droops by at most 0.0015 mV at tt,
0.0001 mV at slow, 0.0088 mV at fast and 0.0020 mV at fast with a 1.62 V supply. The
sh bench ramps int from the start level to 0.70, 0.93 and 1.16 V for these figures
(schematic, CI). The follower and hold together have a gain of 0.974 at tt (gain of the
sh bench, schematic, CI).

## Overrange and memory

A channel driven outside 0 to 250 pA runs its int into a rail, and its electrode then
leaves vcm. With one channel at 2.5 nA or at -250 pA and the others at 125 pA, the
other channels' readings move as listed below (extracted core, CI, overrange bench).
The cut-off input's share of the shared tail moves the tail node, and each live input's
gate charge follows it out of its own Cint. The case of one channel at 2.5 nA therefore
misses the project's 1% at every corner, and it stays open in signoff/pending. The
shared mirror keeps 31% of its current at tt, 36% at slow and 26% at fast with one
input cut off (mirror_cut_pct, schematic halves, CI, stability bench).

| Figure | tt | slow | fast |
|---|---|---|---|
| Other channels, one channel overranged (one_pct) | 1.09% | 1.12% | 1.72% |
| Every channel, the frame after (recovery_one_pct) | 0.065% | 0.19% | 0.029% |
| Other two channels, two channels at 2.5 nA (two_high_pct) | 76.6% | 72.9% | 80.1% |
| Every channel, the frame after two (recovery_two_pct) | 0.25% | 0.80% | 0.020% |

Runs before the follower sinks had a bias of their own read one_pct as 0.075% at tt,
0.11% at slow and 0.65% at fast. Those figures were masked. The overranged channel's
own reset moved the sinks' bias and pulled every output down by about 2.7 mV at the
reading time (+105 us, tt), which cancelled the integrators' error at that instant only.

Two channels overranged at once take more current from the shared tail than the shared
half's folding source can give, so the shared mirror and every output sink starve, and
the other two channels lose most of their readings in that frame (two_high_pct). The
frame after them reads within 0.80% at every corner (recovery_two_pct).

Over 10 mismatch samples at tt the other channels moved by 0.68 to 3.35% with one
channel overranged, because each live input's offset changes with the share of the tail
that it carries. In the frame after, the overranged channel itself read up to 42.7% off
in the worst sample, and the other channels stayed within 0.24% (mismatch run).

The overranged channel's own reading saturates and then folds back. In a scratch
waveform run at tt on the schematic of the core before its repairs, 2.5 nA read about
0.55 V against about 0.49 V at 250 pA, because int was already near its rail when the
clamp released. Above about 3.6 nA int reaches its rail before the clamp releases, so
the reading falls towards the zero-current level. That threshold is estimated from the
slope of int and was not simulated.

A reading carries at most 0.0097% (tt), 0.040% (slow) and 0.0037% (fast) of the
previous frame's current change (memory_pct of the crosstalk bench, the second frame
after a 200 pA step against the first, extracted core, CI).

## Noise estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate. It is the
root sum of squares of the terms below, each from `.noise` of the tracking or clamping
state or from kT/C of a measured capacitor, referred to the input (extracted core, CI,
noise bench). doc/noise.rst describes the design behind them.

| Term (pA rms) | tt | slow |
|---|---|---|
| Integrating loop, wideband, two samples (loop_pa) | 0.729 | 0.710 |
| In-band after CDS, 80 us window to 5 kHz (inband_pa) | 0.363 | 0.376 |
| Follower and sink, two reads (follower_pa) | 0.133 | 0.173 |
| kT/C of the sample switch (ktc_sample_pa) | 0.080 | 0.084 |
| kT/C of the clamp (ktc_clamp_pa) | 0.070 | 0.073 |
| Reset term left after 13 us of settling (reset_residual_pa) | 0.002 | 0.007 |
| Estimate (in_rms_pa) | 0.832 | 0.829 |
| Reset term without CDS, for reference (reset_full_pa) | 0.832 | 0.794 |

## Power by block

Each block runs from a supply source of its own at 1.8 V in the power run, with the
stimulus, loads and power window of the frame bench (the second frame, at zero
current). The blocks' sum agrees with the frame bench's power row within 0.3%.

| Block | Supply current (uA) | Power (uW) | Source |
|---|---|---|---|
| tia_ref | 0.223 | 0.401 | schematic |
| tia_bias | 0.693 | 1.248 | schematic |
| tia_core | 6.456 | 11.621 | extracted core |
| tia_sh, four | 2.020 | 3.635 | schematic |
| buf_4 line drivers, four | 0.005 | 0.009 | kit cells |
| tia_seq | 0.414 | 0.745 | kit cells |
| Total | 9.811 | 17.660 | |

tia_core draws most of the power, because its input devices run at 0.9 uA and its shared
half is doubled for noise (doc/noise.rst). tia_bias includes the 100 nA branch of the
follower sinks' own pmos diode. tia_seq is the flow's netlist, with its clock tree and
port buffers. The line drivers draw little, because each of their four lines switches
twice a frame. The current of the clock and request inputs comes from the bench's
sources and is not included.

## Area

| Block | Count | Each (um2) | Total (um2) | Source |
|---|---|---|---|---|
| tia_core | 1 | 30330 | 30330 | drawn (tia_core.area_um2 of the CI run) |
| tia_ref | 1 | 6874 | 6874 | estimate, area run |
| tia_bias | 1 | 1300 | 1300 | estimate, area run |
| tia_sh | 4 | 2719 | 10876 | estimate, area run |
| buf_4 line drivers | 4 | 7.5 | 30 | the kit's cell area |
| tia_seq | 1 | 812.0 | 812.0 | cell area of the flow's 60 um by 60 um die (CI, flow) |

The drawn core covers 9.27 times the sum of its devices' gate area (W L), diffusion
area (AD plus AS) and MIM plate area. tia_ref, tia_bias and tia_sh are not drawn, so
each of their areas is an estimate, made as the same sum over the block's devices in
ip/*.spice times that factor. The estimate carries the core's density, with its matched
arrays and shielded summing nodes, and the drawn blocks can come out smaller or larger.
The analog blocks and the line drivers then cover about 49400 um2, and the sequencer
adds its cells as in the table.

![Layout of tia_core](tia_core_layout.png)

tia_core as drawn by layout/tia_core.tcl, plotted from build/tia_core.gds by `make
layout-png`.

## Curves

![Sampled outputs of the four channels at tt](frame.png)

The four outputs over three frames, the third with 40, 100, 170 and 240 pA on channels
1 to 4, stepped inside its reset (extracted core, tt, benches/frame.sp, frame plot run,
plotted by tools/plot_frame.py). The dotted lines mark the clamp and held reads of the
second and third frames.

![Replay of a spike train by the real-number model](replay.png)

The real-number model's replay of a one-second train of 26 amperometric spikes on the
four channels, each with a foot and an exponential decay, with 0.829 pA rms of noise
(model, parameters from the model bench at tt on the extracted core, replay run). The
recovered charge of a spike differs from its injected charge by at most 14.5%, and by
+0.56% on average. The largest errors belong to the small, slow spikes of channel 4,
each of which carries 13.7 fC against about 2.1 fC rms of noise over the frames that it
spans (doc/model.rst).
