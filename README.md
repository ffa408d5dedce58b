# dipico-tia

dipico-tia is a four-channel picoampere readout macro for a CMOS neurochemical sensor
chip in SKY130 at 1.8 V. Each channel holds its electrode at vcm = 0.8 V and integrates
the oxidation current on a 40 fF MIM capacitor for 80 us of every 100 us frame, which
gives 1.95 mV/pA at its sampled output (full scale 250 pA). The four integrators share
one folded-cascode OTA half at vcm (the half-shared OTA), and each output is read
through a correlated double sampling hold and an NMOS source follower. An overload
detector (tia_ovr) parks a channel whose int leaves its range by bringing its T-switch
partly on, so that its loop stays closed and the shared tail keeps still. A small
sequencer, placed and routed by the stock OpenROAD flow (flow/), makes the reset, clamp
and sample phases from a 1 MHz clock. The OTA and the four integrators (tia_core,
31234 um2) are drawn in Magic by layout/tia_core.tcl.

```
 vdd ──────────────────────────────────────────────────────────────────────────────
        ┌─────────┐ iref ┌──────────┐ vbn vbnc vbp vbpc vbc   vbsf  vbo
        │ tia_ref │─────▶│ tia_bias │──────────┬─────────────────┬─────┐
        └─────────┘      └──────────┘          ▼                 ▼     │
              ┌────────────── tia_core ─────────────────────┐          │
 vcm ────────▶│ tia_ota: shared half (gate at vcm, tail,     │          │
              │          mirror) and four inverting halves   │          │
 el1 ──┬─────▶│ tia_int 1: Cint, C_L, T-switch, start level ─│── int1 ─▶ tia_sh ─▶ out1
 1 pF ═╡      │ tia_int 2 to 4, the same                     │── int2..4 ─▶ tia_sh ─▶ out2..4
(bench)       └──────────────▲───────────────────────────────┘          │
                             │ ts1..4 tm1..4            int1..4          ▼
                             └──────────────── tia_ovr ◀──────── rst mid smp cds
                                                  └──▶ over1..4
 clk rst_n phi_rst phi_smp ──▶ tia_seq ──▶ buf_4 ──▶ rst mid smp cds
```

## Results

The figures come from the runs of `signoff run signoff/tia_core.toml` and `signoff run
signoff/dipico_tia.toml` that the clean-clone .ci/run made on commit 157e2cd, the model
and flow benches included. Rows on the extracted core simulate tia_core from its drawn
layout (capacitance only) with the other blocks, tia_ovr among them, as schematics, which
carry junction areas and estimated wire loads. In that run tia_core.toml ended in SIGNOFF
PASS, and dipico_tia.toml in SIGNOFF OPEN, with its three missed rows on the pending
list and all five planted faults caught. The whole run took 1640 s on 8 cores. The limits of the first table are the specification's.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| function_typical | at most 5% | 3.11% | tt | extracted core | frame |
| function | at most 20% | 16.4% | worst of three, slow (fast 13.6%) | extracted core | frame |
| gain_min | at least 1.6 mV/pA | 1.680 mV/pA | slow | extracted core | gain |
| gain_max | at most 2.4 mV/pA | 2.268 mV/pA | fast (tt 1.945 mV/pA) | extracted core | gain |
| crosstalk | at most 0.5% | 0.201% | slow, step inside the window (tt 0.163%, fast 0.148%; steps in the reset 0.055 to 0.072%) | extracted core | crosstalk |
| psr_1k | at most 1 mV | 0.315 mV | tt (slow 0.234 mV, fast 0.266 mV) | extracted core | psr_1k |
| psr_10k | at most 1 mV | 0.688 mV | fast, worst phase of four rippled transients (tt 0.652 mV, slow 0.605 mV) | extracted core | psr_10k |
| leakage | at most 1 pA | 0.241 pA | fast | extracted core | leakage |
| offset_ch1 to offset_ch4 | sigma at most 5 mV | 0.58 to 0.80 mV | tt, 30 samples | extracted core | offset |
| noise (estimate) | at most 1 pA rms | 0.580 pA rms | tt (slow 0.566) | extracted core | noise |
| power | at most 20 uW | 18.2 uW | tt | extracted core | frame |
| stability_reset | at least 60 deg | 69.1 deg | slow | schematic | stability |
| stability_integrate | at least 60 deg | 89.3 deg | tt | schematic | stability |
| core_stability | at least 60 deg | 66.7 deg | slow | extracted core | core |
| startup | at most 100 us | 28.1 us | slow | schematic | startup |
| linearity (stretch) | at most 0.5% FS | 0.0043% FS | tt | extracted core | linearity |
| noise_stretch (stretch) | at most 0.5 pA rms | 0.580 pA rms, missed | tt | extracted core | noise |
| model_gain | at most 3% | 0.083% | slow (tt 0.0071%, fast 0.0077%) | model against extracted core | model |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | RTL and gate netlist | Icarus | logic |
| flow_violations | 0 | 0 | sky130hd | flow | flow |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.562 ns, 0.114 ns | slow, fast, 5% derate | flow | flow |
| flow_derate | at least 5% | 5% | | flow | flow |

psr_1k and psr_10k read each held output at +105 us less its own clamp level at +20 us
of the same frame, each against a ripple-free run. The ripple moves the clamp level
too, and the held output alone moves more than these figures, most at slow, in a run of
the held output outside the project's benches (extracted core).

The project's configuration adds the rows below, whose limits are the project's. Victims
convert 125 pA in every overload case.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| zero_level_typical | at most 4 mV | 2.78 mV | tt | extracted core | gain |
| zero_level | at most 6 mV | 4.06 mV | slow (fast 2.71 mV) | extracted core | gain |
| overload_whole | at most 0.5% | 0.95%, missed | slow, three channels at 2.5 nA (tt 0.36%, fast 0.35%) | extracted core | overrange |
| overload_late_step | at most 1% | 1.23%, missed | slow, step to 2.5 nA (tt 1.09%, fast 1.03%) | extracted core | late |
| overload_late_constant | at most 1% | 0.33% | slow (tt 0.26%, fast 0.093%) | extracted core | late |
| overload_late_timing | 0 | 0 | every corner: the step crosses at +97.1 to +97.2 us, the constant current at +96.3 to +99.4 us | extracted core | late |
| overload_after, overload_after_late | at most 1% | 0.23% | slow | extracted core | overrange, late |
| overload_flags, overload_flags_late | 0 | 0 | every case and the frame after it | extracted core | overrange, late |
| overload_no_trip | 0 | 0 | 0 and 250 pA, every corner | extracted core | gain |
| overload_response | at most 1 us | 0.33 us | slow (tt 0.24 us, fast 0.17 us) | schematic | ovr |
| parked_stability | at least 45 deg | 27.1 deg, missed | fast, R(S1 + S2) = 10 MOhm (tt 28.4, slow 34.1) | schematic | stability |
| hold_droop | at most 0.1 mV | 0.0088 mV | fast | schematic | sh |
| output_hold | at most 0.2 mV | 0.0115 mV | fast (tt 0.0107 mV, slow 0.0097 mV) | extracted core | gain |
| hold_droop_low_supply | at most 0.1 mV | 0.0020 mV | fast at 1.62 V | schematic | sh |

The whole-frame cases are one channel at 2.5 nA, 10 nA and -250 pA, and two and three
channels at 2.5 nA. tia_ovr parks a channel whose int passes vcm - 0.011 vdd while the
clamp holds, vcm + 0.26 vdd after it, or 0.18 vdd, and flags it on over_k. The plan's
noise and offset aims for the 10 um by 4 um inputs (0.6 pA and 1.2 mV) are met on the
extracted core. Power is 18.2 uW at tt against the plan's 18.5 uW for the macro with
tia_ovr. By block at zero current (`make power` on commit 20190c4), tia_core draws
11.6 uW, the four sample-and-holds 3.6 uW, tia_bias 1.3 uW, tia_seq 0.69 uW, tia_ovr
0.46 uW against the plan's 0.6 uW, and tia_ref 0.40 uW. The blocks that are not drawn
are estimated at 30320 um2 from their devices (`make area`), tia_ovr at 12260 um2 of
it.

## Open items

Rows that are not met, parts that are not built and figures of the plan that are still
short stand in [signoff/pending](signoff/pending) with their reasons. These items of
the design stay open.

| Item | State |
|---|---|
| overload_whole | three channels at 2.5 nA move the fourth by 0.95% at slow, against the project's 0.5%, because at slow they are parked last before the clamp release; nine variants of the park drive are recorded (doc/failures.rst) |
| overload_late_step | a step to 2.5 nA late in the window moves the others by 1.03 to 1.23%, against the project's 1%, because a channel that stops integrating inside the window changes the tail; a tail regulated from the shared mirror was not tried |
| parked_stability | the parked loop has 27 to 34 degrees at R(S1 + S2) = 10 MOhm with the switches in their linear region, against the project's 45 |
| ci_bench_time | the clean-clone run of commit 157e2cd summed 7708 s of bench time against the budget of 3500 s, though the whole run took 1640 s on 8 cores (11612 s and 2760 s for commit e0805fa, on a slower day of the machine), because tia_ovr almost doubles the circuit equations of every bench through tia_afe (doc/ci_time.rst) |
| psr_held_mismatch | in a fixed-seed mismatch sample at slow the held output alone moved by more than 1 mV with 10 kHz ripple, because tia_sh's clamp had not settled when cds fell; no bench reads the held output alone (doc/mismatch.rst) |
| clock_edges | with 2 ns clock edges the frame bench on the flow's netlist reads windows of 75 to 83 us, for a cause that is not settled, so the benches and the datasheet keep 0.2 ns edges (doc/failures.rst) |

The stretch row noise_stretch is missed as well, and it gates nothing. doc/datasheet.md
still gives the figures of the circuits of commit ad5ecd2, before tia_ovr and the
10 um by 4 um inputs.

## Use

The project needs the tools of this machine's kind (ngspice, the stock OpenROAD flow
under `FLOW_HOME`, Yosys, Icarus Verilog, Magic, KLayout and the SKY130 PDK under
`PDK_ROOT`) and `signoff`, the sign-off command. The last line that `signoff` prints is
its verdict, and only a last line of SIGNOFF PASS is signed off.

Set-up, which runs the sequencer through the flow (about 80 s), converts its final
netlist to `build/tia_seq.spice` and draws tia_core into `build/tia_core.gds`:

    python3 -m pip install pytest matplotlib
    make

Run the whole macro at typical and plot its outputs to `build/frame.png`:

    make frame

Pass the tests:

    make test

`make check` runs the tests and `signoff run` on both configurations, as CI does, and
`.ci/run` does all of the above on a clean clone. The targets below stay outside CI and
record their results in the documents.

| Target | Runs |
|---|---|
| `make plots` | `make frame-png`, `make transfer-png` and `make layout-png`, which redraw doc/frame.png, doc/transfer.png and doc/tia_core_layout.png from their runs |
| `make power` | supply power of each block over a frame at tt (benches/power.sp) |
| `make area` | area estimate of the blocks that are not drawn (tools/block_area.py) |
| `make replay` | the model bench at tt and one second of spikes on the model, which redraws doc/replay.png (doc/model.rst) |
| `make crossings` | each block's shortest bench at the crossings that the ranges allow (doc/crossings.rst) |
| `make mismatch` | crosstalk, gain, the overload and late-crossing cases, the overload detector and 10 kHz supply rejection over 10 mismatch samples (doc/mismatch.rst) |

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block (tia_ovr with its channel cell and gates) |
| rtl/ | tia_seq.sv |
| flow/ | settings, constraints and timing script of the stock OpenROAD flow for tia_seq (doc/flow.rst) |
| model/ | real-number model, its bench decks and testbenches, the spike replay (doc/model.rst) |
| layout/ | tia_core.tcl, the Magic script that draws the core |
| benches/ | ngspice testbenches, one for each group of rows, the crossing corners and the power sweep |
| tools/ | gate-netlist converter, flow bench, logic bench, core loop bench, frame, transfer and layout plots, block area estimate, CI timing report |
| signoff/ | configurations, the copied limits, the pending list |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, bench and CI time, noise, model, flow, crossings, mismatch, plots |
