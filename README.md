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

Every figure below comes from the runs of `signoff run signoff/tia_core.toml` and
`signoff run signoff/dipico_tia.toml` that the clean-clone .ci/run makes on this
version, from the bench named in the last column. Rows whose netlist is the extracted core simulate
tia_core from its drawn layout (capacitance only) with the other blocks as schematics,
which carry junction areas and estimated wire loads. The limits of the first table are
the specification's. tia_core.toml ends in SIGNOFF PASS, and dipico_tia.toml in SIGNOFF
OPEN with only the model's and the flow's rows open.

| Row | Limit | Result | Where | Netlist | Bench |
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
| model_gain | at most 3% | not built | | | |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | Icarus | RTL and gate netlist | logic |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | | not built | | | |

The project's own configuration adds these rows, with its own limits:

| Row | Limit | Result | Where | Netlist | Bench |
|---|---|---|---|---|---|
| zero_level_typical | at most 4 mV | 3.48 mV | tt | extracted core | gain |
| zero_level | at most 6 mV | 4.25 mV | slow (fast 3.91 mV) | extracted core | gain |
| overrange_one | at most 1% | 0.65% | fast (tt 0.075%, slow 0.11%) | extracted core | overrange |
| overrange_recovery_typical | at most 2.5% | 0.26% | tt | extracted core | overrange |
| overrange_recovery | at most 5% | 0.28% | fast (slow 0.16%) | extracted core | overrange |
| hold_droop | at most 0.1 mV | 0.0088 mV | fast | schematic | sh |
| hold_droop_low_supply | at most 0.1 mV | 0.0020 mV | fast at 1.62 V | schematic | sh |

The overrange and zero-level rows hold on the nominal circuit. Over 10 mismatch samples
at tt one overranged channel moves the others by 0.90 to 2.45% and the zero-current level
reaches 5.45 mV (doc/mismatch.rst), which stay open in signoff/pending.

Rows that are not met, parts that are not built yet and figures of the plan that are
still short are listed with their reasons in [signoff/pending](signoff/pending).
doc/datasheet.md gives the other figures, doc/crossings.rst the crossings that the
ranges allow, and doc/mismatch.rst the mismatch sweeps.

## Use

The project needs the tools of this machine's kind (ngspice, Yosys, Icarus Verilog, Magic,
KLayout and the SKY130 PDK under `PDK_ROOT`) and `signoff`, the sign-off command. The last
line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

Set-up:

    python3 -m pip install pytest matplotlib
    make

`make` synthesises the sequencer and draws tia_core into `build/tia_core.gds`.

Run the whole macro at typical and plot its outputs to `build/frame.png`:

    make frame

Run what CI runs (the tests and `signoff run` on both configurations):

    make check

`make test` runs the tests alone. `.ci/run` does all of the above on a clean clone.
`make crossings` and `make mismatch` run the sweeps that stay outside CI (see
doc/crossings.rst and doc/mismatch.rst), and `make layout-png` redraws
doc/tia_core_layout.png from the layout.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the chip's logic |
| vcm | input | electrode potential, 0.8 V |
| el1 to el4 | input | electrodes (summing nodes); oxidation current leaves the node |
| out1 to out4 | output | sampled outputs, held from +102.5 us to +108.5 us of each frame and settled from +105 us |
| clk | input | 1 MHz, edges of 0.2 ns (1 ns edges dropped a cds pulse at tt and fast, doc/failures.rst) |
| rst_n | input | asynchronous reset, active low; the integrators stay in reset while it is low, and it must be asserted before clk stops or the requests pause |
| phi_rst | input | reset request, high in cycles 0 to 3 of each frame |
| phi_smp | input | sample request, its rise in cycle 6 starts the window |

## Frame timing

The sequencer synchronises both requests with two flops and one output register, so its
outputs follow each request edge by about 2.5 us. Times are from the rise of phi_rst.

| Signal | High | Function |
|---|---|---|
| rst | +2.5 to +6.5 us | T-switch closed, Cint shorted, OTA at unity gain |
| mid | except +1.5 to +7.5 us | T-switch middle node tied to vcm |
| smp | +8.5 to +100.5 us, 92 cycles | hold capacitor tracks int, after its plate is taken to vcm for about 0.9 us |
| cds | +8.5 to +20.5 us, 12 cycles | follower side of the hold capacitor clamped to vcm |

The window runs from the fall of cds to the fall of smp and is exactly 80 clock cycles.
The fall of phi_smp is not used. int settles for 14 us after the reset opens before the
clamp releases, and each output holds its sample from 2 us after the fall of smp until
the next rise of smp. The next frame's reset moves the outputs by up to 0.9 mV, and
they are back within 0.2 mV of their final level by +105 us at every corner (extracted
core, zero current, a scratch waveform copy of the gain bench; doc/datasheet.md), so a
converter samples from +105 us.

A clock that stops inside the window leaves smp high and rst low, every int then runs
into its rail and every electrode drifts at I / 1.2 pF. rst_n must therefore be asserted
before clk stops or the requests pause. While it is low the integrators stay in reset
with their electrodes at vcm, smp and cds stay low, and each hold keeps its last sample.
The frame bench releases rst_n 12 us after power-up and reads the second and third
frames after it, which convert within function_typical. A restart with the supply kept up
was not simulated.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | tia_seq.sv |
| layout/ | tia_core.tcl, the Magic script that draws the core |
| benches/ | ngspice testbenches, one for each group of rows, and the crossing corners |
| tools/ | synthesis script, gate-netlist converter, core loop bench, frame plot, layout plot, CI timing report |
| signoff/ | configurations, the copied limits, the pending list |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, noise, crossings, mismatch, plots |
