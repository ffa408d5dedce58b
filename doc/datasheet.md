# dipico-tia datasheet

dipico-tia converts four electrode currents of 0 to 250 pA into sampled voltages at
1.95 mV/pA. Each channel is a capacitive transimpedance integrator on one inverting half
of a half-shared folded-cascode OTA, followed by a correlated double sampling hold and an
NMOS source follower. Frames last 100 us, of which exactly 80 us are integrated.

The four integrators and the shared OTA (tia_core) are drawn in Magic. Unless a row
says otherwise, every figure below comes from the run of `signoff run
signoff/dipico_tia.toml` that the clean-clone .ci/run makes on this version, with tia_core simulated from its
extracted netlist (capacitance only) and tia_ref, tia_bias and tia_sh from their
schematics with junction areas and estimated wire loads. The stability rows use the
schematic halves, because their probe needs the input gates on a node of their own,
and core_stability repeats them on the extracted core (`signoff run
signoff/tia_core.toml`). The real-number model is not built yet.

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
| function_typical | at most 5% | 2.63% | tt | frame | extracted core |
| function | at most 20% | 15.9% | worst of three, slow (tt 2.63%, fast 14.3%) | frame | extracted core |
| gain_min | at least 1.6 mV/pA | 1.685 mV/pA | slow | gain | extracted core |
| gain_max | at most 2.4 mV/pA | 2.283 mV/pA | fast (tt 1.954 mV/pA) | gain | extracted core |
| crosstalk | at most 0.5% | 0.056% | fast (tt 0.043%, slow 0.015%) | crosstalk | extracted core |
| psr_1k | at most 1 mV | 0.265 mV | fast (tt 0.240 mV, slow 0.208 mV) | psr_1k | extracted core |
| psr_10k | at most 1 mV | 0.527 mV | fast, worst phase (tt 0.496 mV, slow 0.476 mV) | psr_10k | extracted core |
| leakage | at most 1 pA | 0.243 pA | fast | leakage | extracted core |
| offset_ch1 to offset_ch4 | sigma at most 5 mV | 0.70 to 1.06 mV | tt, 30 samples | offset | extracted core |
| noise (estimate) | at most 1 pA rms | 0.566 pA rms | tt (slow 0.552) | noise | extracted core |
| power | at most 20 uW | 17.1 uW | tt | frame | extracted core |
| stability_reset | at least 60 deg | 69.4 deg | slow | stability | schematic |
| stability_integrate | at least 60 deg | 89.4 deg | tt | stability | schematic |
| core_stability | at least 60 deg | 66.9 deg | slow, reset (tt 72.8, fast 72.3) | core | extracted core |
| startup | at most 100 us | 28.5 us | slow | startup | schematic |
| linearity (stretch) | at most 0.5% FS | 0.019% FS | tt | linearity | extracted core |
| noise_stretch (stretch) | at most 0.5 pA rms | 0.566 pA rms, missed | tt | noise | extracted core |
| model_gain | at most 3% | not built | | | |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | Icarus, RTL and gate netlist | logic | |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | | not built | | | |

## Noise estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate. It is the
root sum of squares of the terms below, each from `.noise` of the tracking or clamping
state or from kT/C of a measured capacitor, referred to the input (benches/noise.sp, on
the extracted core). doc/noise.rst describes the design behind them.

| Term (pA rms) | tt | slow |
|---|---|---|
| Integrating loop, wideband, two samples (loop_pa) | 0.494 | 0.466 |
| In-band after CDS, 80 us window to 5 kHz (inband_pa) | 0.200 | 0.204 |
| kT/C of the sample switch (ktc_sample_pa) | 0.136 | 0.141 |
| Follower and sink, two reads (follower_pa) | 0.110 | 0.134 |
| kT/C of the clamp (ktc_clamp_pa) | 0.070 | 0.073 |
| Reset term left after 9 us of settling (reset_residual_pa) | 0.031 | 0.054 |
| Estimate (in_rms_pa) | 0.566 | 0.552 |
| Reset term without CDS, for reference (reset_full_pa) | 0.891 | 0.850 |

The summing node carries 1.226 pF at tt, and the integrating loop settles with a time
constant of 2.7 us at tt and 3.3 us at slow.

## Overrange and memory

A channel driven outside 0 to 250 pA moves the shared tail and so the other channels.
The largest change of any other channel's sampled output, with channel 1 overranged and
the other channels at 125 pA (benches/linearity.sp, whose row is judged at tt only; the
slow and fast columns are from `signoff sim signoff/dipico_tia.toml linearity --corner
slow` and `--corner fast`):

| Channel 1 | tt | slow | fast |
|---|---|---|---|
| 500 pA | 0.12 mV | 0.04 mV | 0.76 mV |
| 2.5 nA | 26.3 mV | 25.2 mV | 35.9 mV |
| -250 pA | 0.69 mV | 4.38 mV | 3.75 mV |

A reading carries at most 0.036% (tt), 0.066% (slow) and 0.026% (fast) of the previous
frame's current change (memory_pct of the crosstalk bench, the second frame after a
200 pA step against the first).

Further figures of the same run: the open-loop gain over the swing is at least
83.9 dB at tt, 80.1 dB at slow and 85.5 dB at fast (stability), the reference gives
99 nA at tt, 78 nA at slow and 126 nA at fast (startup), and the macro draws 17.1 uW
at tt, 11.5 uW at slow and 25.0 uW at fast (frame). doc/crossings.rst gives the
figures at the crossings that the ranges allow, and doc/mismatch.rst crosstalk and
gain over 10 mismatch samples.

## Curves

![Sampled outputs of the four channels at tt](frame.png)

The four outputs over three frames, the third with 40, 100, 170 and 240 pA on channels
1 to 4 (extracted core, tt, the frame bench of the work-tree signoff run, plotted by
tools/plot_frame.py).

## Area

The drawn core (tia_core: the half-shared OTA, four Cint, four C_L with their reset
switches and start-level capacitors) is 30652 um2, as `signoff run
signoff/tia_core.toml` reports it (tia_core.area_um2). The other blocks are not drawn.
Their capacitors set most of their area: per channel the hold capacitor (100 um2) and
the plate capacitor (25 um2), about 500 um2 for four channels, summed from the MIM sizes
with no spacing. The sequencer's area waits for the stock flow.

![Layout of tia_core](tia_core_layout.png)

The core drawn by layout/tia_core.tcl (`make layout-png`).
