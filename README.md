# dipico-tia

dipico-tia is a four-channel picoampere readout macro for a CMOS neurochemical sensor
chip in SKY130 at 1.8 V. Each channel holds its electrode at vcm = 0.8 V and integrates
the oxidation current on a 40 fF MIM capacitor for 80 us of every 100 us frame, which
gives 1.95 mV/pA at its sampled output (full scale 250 pA). The four integrators share
one folded-cascode OTA half at vcm (the half-shared OTA), and each output is read through
a correlated double sampling hold and an NMOS source follower. A small synthesised
sequencer makes the reset, clamp and sample phases from a 1 MHz clock. The OTA and the
four integrators (tia_core, 30330 um2) are drawn in Magic by layout/tia_core.tcl.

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
signoff/dipico_tia.toml` that the clean-clone .ci/run made on commit 9654812, except the
model's and the flow's rows, which come from the runs that doc/model.rst and
doc/flow.rst name. Rows on the extracted core simulate tia_core from its drawn layout
(capacitance only) with the other blocks as schematics, which carry junction areas and
estimated wire loads. In that run tia_core.toml ended in SIGNOFF PASS, and
dipico_tia.toml in SIGNOFF OPEN with only the model's and the flow's rows open. The
limits of the first table are the specification's.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| function_typical | at most 5% | 3.35% | tt | extracted core | frame |
| function | at most 20% | 16.2% | worst of three, slow (fast 13.6%) | extracted core | frame |
| gain_min | at least 1.6 mV/pA | 1.680 mV/pA | slow | extracted core | gain |
| gain_max | at most 2.4 mV/pA | 2.272 mV/pA | fast (tt 1.948 mV/pA) | extracted core | gain |
| crosstalk | at most 0.5% | 0.078% | tt (slow 0.072%, fast 0.070%) | extracted core | crosstalk |
| psr_1k | at most 1 mV | 0.125 mV | fast | extracted core | psr_1k |
| psr_10k | at most 1 mV | 0.153 mV | fast, worst phase of four rippled transients | extracted core | psr_10k |
| leakage | at most 1 pA | 0.239 pA | fast | extracted core | leakage |
| offset_ch1 to offset_ch4 | sigma at most 5 mV | 1.92 to 2.00 mV | tt, 30 samples | extracted core | offset |
| noise (estimate) | at most 1 pA rms | 0.829 pA rms | tt (slow 0.825) | extracted core | noise |
| power | at most 20 uW | 17.1 uW | tt | extracted core | frame |
| stability_reset | at least 60 deg | 70.8 deg | slow | schematic | stability |
| stability_integrate | at least 60 deg | 89.2 deg | tt | schematic | stability |
| core_stability | at least 60 deg | 69.4 deg | slow | extracted core | core |
| startup | at most 100 us | 28.5 us | slow | schematic | startup |
| linearity (stretch) | at most 0.5% FS | 0.011% FS | tt | extracted core | linearity |
| noise_stretch (stretch) | at most 0.5 pA rms | 0.829 pA rms, missed | tt | extracted core | noise |
| model_gain | at most 3% | @@model_gain_error_max@@% | @@model_gain_error_corner@@ (tt @@model_gain_error_tt@@%) | model against extracted core | model |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | RTL and gate netlist | Icarus | logic |
| flow_violations | 0 | @@flow_violations@@ | sky130hd | flow | flow |
| flow_slack_slow, flow_slack_fast | at least 0 ns | @@flow_slack_slow_ns@@ ns, @@flow_slack_fast_ns@@ ns | slow, fast, 5% derate | flow | flow |
| flow_derate | at least 5% | @@flow_derate_pct@@% | | flow | flow |

The project's configuration adds the rows below, whose limits are the project's.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| zero_level_typical | at most 4 mV | 3.48 mV | tt | extracted core | gain |
| zero_level | at most 6 mV | 4.25 mV | slow (fast 3.91 mV) | extracted core | gain |
| overrange_one | at most 1% | 0.65% | fast (tt 0.075%, slow 0.11%) | extracted core | overrange |
| overrange_recovery_typical | at most 2.5% | 0.26% | tt | extracted core | overrange |
| overrange_recovery | at most 5% | 0.28% | fast (slow 0.16%) | extracted core | overrange |
| hold_droop | at most 0.1 mV | 0.0088 mV | fast | schematic | sh |
| hold_droop_low_supply | at most 0.1 mV | 0.0020 mV | fast at 1.62 V | schematic | sh |

Of the 17.1 uW at tt, tia_core draws 11.6 uW, the four sample-and-holds 3.6 uW, tia_bias
1.1 uW, tia_seq 0.43 uW and tia_ref 0.40 uW (`make power`, extracted core and
schematics). The blocks that are not drawn are estimated at 18900 um2 from their devices
(`make area`). doc/datasheet.md gives these and the other figures, with the run behind
each.

## Open items

Rows that are not met, parts that are not built and figures of the plan that are still
short stand in [signoff/pending](signoff/pending) with their reasons. These items of
the design stay open.

| Item | State |
|---|---|
| overrange_mismatch | over 10 mismatch samples at tt one overranged channel moves the others by 0.90 to 2.45%, against the project's 1% (doc/mismatch.rst) |
| zero_level_mismatch | the zero-current level reaches 5.45 mV over 10 mismatch samples at tt, against the project's 4 mV (doc/mismatch.rst) |
| noise_plan | the noise estimate on the extracted core is 0.829 pA at tt, under the specification's 1 pA but over the plan's 0.8 pA (doc/noise.rst) |
| output_settling | the held outputs are settled within 0.2 mV for about 3.5 us of the plan's 6 us of hold (doc/datasheet.md) |
| noise_stretch | the stretch row of 0.5 pA is missed, and it gates nothing |

## Use

The project needs the tools of this machine's kind (ngspice, Yosys, Icarus Verilog, Magic,
KLayout and the SKY130 PDK under `PDK_ROOT`) and `signoff`, the sign-off command. The last
line that `signoff` prints is its verdict, and only a last line of SIGNOFF PASS is
signed off.

Set-up, which synthesises the sequencer and draws tia_core into `build/tia_core.gds`:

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
| `make crossings` | each block's shortest bench at the crossings that the ranges allow (doc/crossings.rst) |
| `make mismatch` | crosstalk, gain, overrange and 10 kHz supply rejection over 10 mismatch samples (doc/mismatch.rst) |

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | tia_seq.sv |
| layout/ | tia_core.tcl, the Magic script that draws the core |
| benches/ | ngspice testbenches, one for each group of rows, the crossing corners and the power sweep |
| tools/ | synthesis script, gate-netlist converter, core loop bench, frame, transfer and layout plots, block area estimate, CI timing report |
| signoff/ | configurations, the copied limits, the pending list |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, noise, crossings, mismatch, plots |
