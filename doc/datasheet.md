# dipico-tia datasheet

dipico-tia converts four electrode currents of 0 to 250 pA into sampled voltages at
about 1.95 mV/pA. Each channel is a capacitive transimpedance integrator on one
inverting half of a half-shared folded-cascode OTA, followed by a correlated double
sampling hold and an NMOS source follower. Frames last 100 us, of which exactly 80 us
are integrated.

The four integrators and the shared OTA (tia_core) are drawn in Magic. Unless a row
says otherwise, every figure below comes from the run of `signoff run
signoff/dipico_tia.toml` that the clean-clone .ci/run made on commit 9654812, with
tia_core simulated from its extracted netlist (capacitance only) and tia_ref, tia_bias
and tia_sh from their schematics with junction areas and estimated wire loads. The
stability rows use the schematic halves, because their probe needs the input gates on
a node of their own, and core_stability repeats them on the extracted core (`signoff
run signoff/tia_core.toml` of the same run). The real-number model is not built yet.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the chip's logic |
| vcm | input | electrode potential, 0.8 V |
| el1 to el4 | input | electrodes (summing nodes); oxidation current leaves the node |
| out1 to out4 | output | sampled outputs, each driving up to 2 pF |
| clk | input | 1 MHz, edges of 0.2 ns |
| rst_n | input | asynchronous reset, active low |
| phi_rst | input | reset request, high in cycles 0 to 3 of each frame |
| phi_smp | input | sample request, its rise in cycle 6 starts the sample sequence |

## Frame timing

tia_seq synchronises both requests with two flops and an output register, so its
outputs follow each request edge by about 2.5 us. Times are from the rise of phi_rst.

| Signal | High | Function |
|---|---|---|
| rst | +2.5 to +6.5 us | T-switch closed, Cint shorted, OTA at unity gain |
| mid | except +1.5 to +7.5 us | T-switch middle node tied to vcm |
| smp | +8.5 to +100.5 us, 92 cycles | hold capacitor tracks int, after its plate is taken to vcm for about 0.9 us |
| cds | +8.5 to +20.5 us, 12 cycles | follower side of the hold capacitor clamped to vcm |

The window runs from the fall of cds to the fall of smp and is exactly 80 clock cycles
(window_min_us and window_max_us of the frame bench read 80.000 us at every corner).
int settles for 14 us between the reset release and the clamp release. Each output
holds its sample from +102.5 us until the next rise of smp at +108.5 us. The next
frame's reset moves the held outputs by up to 0.81 mV at tt, 0.87 mV at slow and 0.75 mV
at fast, and they are back within 0.2 mV of their final level from +104.2, +104.9 and
+103.8 us (zero current, a scratch copy of the gain bench that saved the outputs), so a
converter samples from +105 us, where the benches read them.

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
| Electrode | 1 pF to ground |
| Output load | 2 pF each |
| Clock | 1 MHz, edges of 0.2 ns (1 ns edges dropped a cds pulse at tt and fast, doc/failures.rst) |

Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, R and C high), fast (ff, 1.98 V,
70 C, R and C low).

## Characteristics

| Row | Limit | Result | Where | Bench | Netlist |
|---|---|---|---|---|---|
| function_typical | at most 5% | 3.35% | tt | frame | extracted core |
| function | at most 20% | 16.2% | worst of three, slow (tt 3.35%, fast 13.6%) | frame | extracted core |
| gain_min | at least 1.6 mV/pA | 1.680 mV/pA | slow | gain | extracted core |
| gain_max | at most 2.4 mV/pA | 2.272 mV/pA | fast (tt 1.948 mV/pA) | gain | extracted core |
| crosstalk | at most 0.5% | 0.078% | tt (slow 0.072%, fast 0.070%) | crosstalk | extracted core |
| psr_1k | at most 1 mV | 0.125 mV | fast (tt 0.106 mV, slow 0.076 mV) | psr_1k | extracted core |
| psr_10k | at most 1 mV | 0.153 mV | fast (tt 0.117 mV, slow 0.100 mV) | psr_10k | extracted core |
| leakage | at most 1 pA | 0.239 pA | fast | leakage | extracted core |
| offset_ch1 to offset_ch4 | sigma at most 5 mV | 1.92 to 2.00 mV | tt, 30 samples | offset | extracted core |
| noise (estimate) | at most 1 pA rms | 0.829 pA rms | tt (slow 0.825) | noise | extracted core |
| power | at most 20 uW | 17.1 uW | tt | frame | extracted core |
| stability_reset | at least 60 deg | 70.8 deg | slow (tt 77.0, fast 76.8) | stability | schematic |
| stability_integrate | at least 60 deg | 89.2 deg | tt | stability | schematic |
| core_stability | at least 60 deg | 69.4 deg | slow, reset (tt 73.3, fast 74.0) | core | extracted core |
| startup | at most 100 us | 28.5 us | slow | startup | schematic |
| linearity (stretch) | at most 0.5% FS | 0.011% FS | tt | linearity | extracted core |
| noise_stretch (stretch) | at most 0.5 pA rms | 0.829 pA rms, missed | tt | noise | extracted core |
| model_gain | at most 3% | not built | | | |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | Icarus, RTL and gate netlist | logic | |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | | not built | | | |

The project's own configuration adds rows for the zero-current level, overrange and
hold, with limits of its own:

| Row | Limit | Result | Where | Bench | Netlist |
|---|---|---|---|---|---|
| zero_level_typical | at most 4 mV | 3.48 mV | tt | gain | extracted core |
| zero_level | at most 6 mV | 4.25 mV | slow (fast 3.91 mV) | gain | extracted core |
| overrange_one | at most 1% | 0.65% | fast (tt 0.075%, slow 0.11%) | overrange | extracted core |
| overrange_recovery_typical | at most 2.5% | 0.26% | tt | overrange | extracted core |
| overrange_recovery | at most 5% | 0.28% | fast (slow 0.16%) | overrange | extracted core |
| hold_droop | at most 0.1 mV | 0.0088 mV | fast (tt 0.0015 mV, slow 0.0001 mV) | sh | schematic |
| hold_droop_low_supply | at most 0.1 mV | 0.0020 mV | fast at 1.62 V | sh | schematic |

## Zero-current level

With no electrode current each output reads slightly below its clamp level, by 3.48 mV
at tt, 4.25 mV at slow and 3.91 mV at fast (zero_max_mv of the gain bench). In a
scratch waveform run of the gain bench at tt, about 1.6 mV of it was the charge of the
sample switch opening onto the 150 fF plate at the fall of smp, and most of the rest was
settling left at the clamp release. The level
cancels in any reading taken against a zero-current frame of the same channel.

## Hold

Once smp falls the hold plate and the follower gate float as one island. Over the
output's hold time (+102.5 to +108.5 us) the output droops by at most 0.0015 mV at tt,
0.0001 mV at slow, 0.0088 mV at fast and 0.0020 mV at fast with a 1.62 V supply (sh,
int ramped from the start level to 0.70, 0.93 and 1.16 V). The follower and hold
together have a gain of 0.974 at tt, and each sample-and-hold draws 0.52 uA.

## Overrange

A channel driven outside 0 to 250 pA runs its int into a rail, and its electrode then
leaves vcm. With one channel at 2.5 nA or at -250 pA and the others at 125 pA, every
other channel's reading moves by at most 0.075% at tt, 0.11% at slow and 0.65% at fast
(one_pct of the overrange bench), and the shared mirror keeps 31% of its current at tt,
36% at slow and 26% at fast with one input cut off (mirror_cut_pct of the stability
bench, schematic halves). In the frame after an overranged one every channel reads
within 0.26% (tt), 0.16% (slow) and 0.28% (fast) of its reading before. These figures
hold for the nominal circuit. Over 10 mismatch samples at tt the other channels move by
0.90 to 2.45%, and the frame after by up to 20% (doc/mismatch.rst), because each live
input's offset changes with the share of the tail that it carries.

Two channels overranged at once take more current from the shared tail than the shared
half's folding source can give, so the shared mirror and every output sink starve. The
other two channels then lose 75 to 82% of their readings in that frame (two_high_pct),
and every channel reads within 0.30% (tt), 0.73% (slow) and 0.24% (fast) of its reading
in the frame after (recovery_two_pct).

The overranged channel's own reading saturates and then folds back. In a scratch
waveform run at tt on the schematic of the core before its repairs, 2.5 nA read about
0.55 V against about 0.49 V at 250 pA, because int was already near its rail when the
clamp released. Above about
3.6 nA int reaches its rail before the clamp releases, so the reading falls towards the
zero-current level. That threshold is estimated from the slope of int and was not
simulated.

A reading carries at most 0.0093% (tt), 0.038% (slow) and 0.0036% (fast) of the
previous frame's current change (memory_pct of the crosstalk bench, the second frame
after a 200 pA step against the first).

## Noise estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate. It is the
root sum of squares of the terms below, each from `.noise` of the tracking or clamping
state or from kT/C of a measured capacitor, referred to the input (benches/noise.sp, on
the extracted core). doc/noise.rst describes the design behind them.

| Term (pA rms) | tt | slow |
|---|---|---|
| Integrating loop, wideband, two samples (loop_pa) | 0.729 | 0.710 |
| In-band after CDS, 80 us window to 5 kHz (inband_pa) | 0.363 | 0.376 |
| Follower and sink, two reads (follower_pa) | 0.110 | 0.154 |
| kT/C of the sample switch (ktc_sample_pa) | 0.080 | 0.084 |
| kT/C of the clamp (ktc_clamp_pa) | 0.070 | 0.073 |
| Reset term left after 13 us of settling (reset_residual_pa) | 0.002 | 0.007 |
| Estimate (in_rms_pa) | 0.829 | 0.825 |
| Reset term without CDS, for reference (reset_full_pa) | 0.832 | 0.794 |

The summing node carries 1.069 pF at tt, and the integrating loop settles with a time
constant of 2.2 us at tt and 2.8 us at slow.

## Power and other figures

The macro draws 17.1 uW at tt, 11.5 uW at slow and 25.0 uW at fast (frame). The
open-loop gain over the swing is at least 83.6 dB at tt, 79.8 dB at slow and 85.0 dB at
fast (stability), and the reference gives 99 nA at tt, 78 nA at slow and 126 nA at fast
(startup). doc/crossings.rst gives the figures at the crossings that the ranges allow.
doc/mismatch.rst gives crosstalk, gain and 10 kHz supply rejection over 10 mismatch
samples.

## Curves

![Sampled outputs of the four channels at tt](frame.png)

The four outputs over three frames, the third with 40, 100, 170 and 240 pA on channels
1 to 4 (extracted core, tt, from `signoff sim signoff/dipico_tia.toml frame --corner tt`
on commit 35db4ef, whose circuits are those of 9654812, plotted by tools/plot_frame.py).

## Area

The drawn core (tia_core: the half-shared OTA, four Cint, four C_L with their reset
switches and start-level capacitors) is 30330 um2, as `signoff run
signoff/tia_core.toml` reports it (tia_core.area_um2). The other blocks are not drawn.
Their capacitors set most of their area: per channel the hold capacitor (100 um2) and
the plate capacitor (75 um2), about 700 um2 for four channels, summed from the MIM sizes
with no spacing. The sequencer's area waits for the stock flow.

![Layout of tia_core](tia_core_layout.png)

The core drawn by layout/tia_core.tcl (`make layout-png`).
