# dipico-tia

dipico-tia is a four-channel picoampere readout macro for a CMOS neurochemical sensor
chip in SKY130 at 1.8 V. Each channel holds its electrode at vcm = 0.8 V and integrates
the oxidation current on a 40 fF MIM capacitor for 80 us of every 100 us frame, which
gives 1.95 mV/pA at its sampled output (full scale 250 pA). The four integrators share
one folded-cascode OTA half at vcm (the half-shared OTA), and each output is read
through a correlated double sampling hold and an NMOS source follower. A small
sequencer, placed and routed by the stock OpenROAD flow (flow/), makes the reset, clamp
and sample phases from a 1 MHz clock. The OTA and the four integrators (tia_core,
30330 um2) are drawn in Magic by layout/tia_core.tcl.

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

## Results

The figures come from the runs of `signoff run signoff/tia_core.toml` and `signoff run
signoff/dipico_tia.toml` that the clean-clone .ci/run made on commit ad5ecd2, the model
and flow benches included. Rows on the extracted core simulate tia_core from its drawn
layout (capacitance only) with the other blocks as schematics, which carry junction
areas and estimated wire loads. In that run tia_core.toml ended in SIGNOFF PASS, and
dipico_tia.toml in SIGNOFF OPEN, with 31 of the 32 items of its spec check passed and
overrange_one open on the pending list. Every planted fault was caught. The limits of
the first table are the specification's.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| function_typical | at most 5% | 3.38% | tt | extracted core | frame |
| function | at most 20% | 16.4% | worst of three, slow (fast 13.5%) | extracted core | frame |
| gain_min | at least 1.6 mV/pA | 1.681 mV/pA | slow | extracted core | gain |
| gain_max | at most 2.4 mV/pA | 2.273 mV/pA | fast (tt 1.948 mV/pA) | extracted core | gain |
| crosstalk | at most 0.5% | 0.066% | fast (tt 0.063%, slow 0.053%) | extracted core | crosstalk |
| psr_1k | at most 1 mV | 0.113 mV | fast | extracted core | psr_1k |
| psr_10k | at most 1 mV | 0.160 mV | fast, worst phase of four rippled transients | extracted core | psr_10k |
| leakage | at most 1 pA | 0.240 pA | fast | extracted core | leakage |
| offset_ch1 to offset_ch4 | sigma at most 5 mV | 1.96 to 2.17 mV | tt, 30 samples | extracted core | offset |
| noise (estimate) | at most 1 pA rms | 0.832 pA rms | tt (slow 0.829) | extracted core | noise |
| power | at most 20 uW | 17.7 uW | tt | extracted core | frame |
| stability_reset | at least 60 deg | 70.7 deg | slow | schematic | stability |
| stability_integrate | at least 60 deg | 89.2 deg | tt | schematic | stability |
| core_stability | at least 60 deg | 69.4 deg | slow | extracted core | core |
| startup | at most 100 us | 28.5 us | slow | schematic | startup |
| linearity (stretch) | at most 0.5% FS | 0.0069% FS | tt | extracted core | linearity |
| noise_stretch (stretch) | at most 0.5 pA rms | 0.832 pA rms, missed | tt | extracted core | noise |
| model_gain | at most 3% | 0.042% | slow (tt 0.0012%, fast 0.0023%) | model against extracted core | model |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | RTL and gate netlist | Icarus | logic |
| flow_violations | 0 | 0 | sky130hd | flow | flow |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.562 ns, 0.114 ns | slow, fast, 5% derate | flow | flow |
| flow_derate | at least 5% | 5% | | flow | flow |

The project's configuration adds the rows below, whose limits are the project's.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| zero_level_typical | at most 4 mV | 3.51 mV | tt | extracted core | gain |
| zero_level | at most 6 mV | 4.16 mV | slow (fast 4.14 mV) | extracted core | gain |
| overrange_one | at most 1% | 1.72%, missed | fast (tt 1.09%, slow 1.12%) | extracted core | overrange |
| overrange_recovery_typical | at most 2.5% | 0.065% | tt | extracted core | overrange |
| overrange_recovery | at most 5% | 0.19% | slow (fast 0.029%) | extracted core | overrange |
| hold_droop | at most 0.1 mV | 0.0088 mV | fast | schematic | sh |
| output_hold | at most 0.2 mV | 0.0147 mV | fast (tt 0.0137 mV, slow 0.0094 mV) | extracted core | gain |
| hold_droop_low_supply | at most 0.1 mV | 0.0020 mV | fast at 1.62 V | schematic | sh |

The held outputs are valid from +102.5 to +108.5 us of the frame, through the next
frame's reset. Earlier runs read overrange_one as 0.075 to 0.65%, because the next reset
moved the follower bias and masked the error at the reading time. The follower sinks now
have a bias of their own, and the error shows in full. With two channels at 2.5 nA the
other two lose 73 to 80% of their readings (two_high_pct).

Of the 17.7 uW at tt in the power run of commit ad5ecd2, tia_core draws 11.6 uW, the
four sample-and-holds 3.6 uW, tia_bias 1.2 uW, tia_seq 0.75 uW and tia_ref 0.40 uW
(`make power`, extracted core and schematics). The blocks that are not drawn are
estimated at 19050 um2 from their devices (`make area`). doc/datasheet.md gives these
and the other figures, with the run behind each.

## Open items

Rows that are not met, parts that are not built and figures of the plan that are still
short stand in [signoff/pending](signoff/pending) with their reasons. These items of
the design stay open.

| Item | State |
|---|---|
| overrange_one | one channel at 2.5 nA moves every other channel by 1.09% at tt, 1.12% at slow and 1.72% at fast, against the project's 1%, after four recorded attempts. Inputs small enough to meet it put the noise estimate over the specification's 1 pA, and a per-channel overload reset is the remaining lever (doc/failures.rst) |
| clock_edges | with 2 ns clock edges the frame bench on the flow's netlist reads windows of 75 to 83 us, for a cause that is not settled, so the benches and the datasheet keep 0.2 ns edges (doc/failures.rst) |
| noise_plan | the noise estimate on the extracted core is about 0.83 pA at tt and slow, under the specification's 1 pA but over the plan's 0.8 pA (doc/noise.rst) |
| overrange_mismatch | over 10 mismatch samples at tt one overranged channel moves the others by 0.68 to 3.35%, against the project's 1%, and the overranged channel's next frame reads up to 42.7% off (doc/mismatch.rst) |
| zero_level_mismatch | the zero-current level reaches 4.53 mV over 10 mismatch samples at tt, against the project's 4 mV (doc/mismatch.rst) |

The stretch row noise_stretch is missed as well, and it gates nothing.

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
| `make mismatch` | crosstalk, gain, overrange and 10 kHz supply rejection over 10 mismatch samples (doc/mismatch.rst) |

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | tia_seq.sv |
| flow/ | settings, constraints and timing script of the stock OpenROAD flow for tia_seq (doc/flow.rst) |
| model/ | real-number model, its bench decks and testbenches, the spike replay (doc/model.rst) |
| layout/ | tia_core.tcl, the Magic script that draws the core |
| benches/ | ngspice testbenches, one for each group of rows, the crossing corners and the power sweep |
| tools/ | gate-netlist converter, flow bench, logic bench, core loop bench, frame, transfer and layout plots, block area estimate, CI timing report |
| signoff/ | configurations, the copied limits, the pending list |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, noise, model, flow, crossings, mismatch, plots |
