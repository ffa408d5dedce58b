# dipico-tia

dipico-tia is a four-channel picoampere readout macro for a CMOS neurochemical sensor
chip in SKY130 at 1.8 V. Each channel holds its electrode at vcm = 0.8 V and integrates
the oxidation current on a 40 fF MIM capacitor for 80 us of every 100 us frame, which
gives 1.95 mV/pA at its sampled output (full scale 250 pA). The four integrators share
one folded-cascode OTA half at vcm (the half-shared OTA), and each output is read through
a correlated double sampling hold and an NMOS source follower. A small synthesised
sequencer makes the reset, clamp and sample phases from a 1 MHz clock. The OTA and the
four integrators (tia_core, 30652 um2) are drawn in Magic by layout/tia_core.tcl.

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
which carry junction areas and estimated wire loads. The limits are the
specification's. tia_core.toml ends in SIGNOFF PASS, and dipico_tia.toml in SIGNOFF
OPEN with only the model's and the flow's rows open.

| Row | Limit | Result | Where | Netlist | Bench |
|---|---|---|---|---|---|
| function_typical | at most 5% | 2.63% | tt | extracted core | frame |
| function | at most 20% | 15.9% | worst of three, slow | extracted core | frame |
| gain_min | at least 1.6 mV/pA | 1.685 mV/pA | slow | extracted core | gain |
| gain_max | at most 2.4 mV/pA | 2.283 mV/pA | fast (tt 1.954 mV/pA) | extracted core | gain |
| crosstalk | at most 0.5% | 0.056% | fast (tt 0.043%) | extracted core | crosstalk |
| psr_1k | at most 1 mV | 0.265 mV | fast | extracted core | psr_1k |
| psr_10k | at most 1 mV | 0.527 mV | fast, worst phase (runs from 0, 90, 180 and 270 agree within 0.4%) | extracted core | psr_10k |
| leakage | at most 1 pA | 0.243 pA | fast | extracted core | leakage |
| offset_ch1 to offset_ch4 | sigma at most 5 mV | 0.70 to 1.06 mV | tt, 30 samples | extracted core | offset |
| noise (estimate) | at most 1 pA rms | 0.566 pA rms | tt (slow 0.552) | extracted core | noise |
| power | at most 20 uW | 17.1 uW | tt | extracted core | frame |
| stability_reset | at least 60 deg | 69.4 deg | slow | schematic | stability |
| stability_integrate | at least 60 deg | 89.4 deg | tt | schematic | stability |
| core_stability | at least 60 deg | 66.9 deg | slow | extracted core | core |
| startup | at most 100 us | 28.5 us | slow | schematic | startup |
| linearity (stretch) | at most 0.5% FS | 0.019% FS | tt | extracted core | linearity |
| noise_stretch (stretch) | at most 0.5 pA rms | 0.566 pA rms, missed | tt | extracted core | noise |
| model_gain | at most 3% | not built | | | |
| logic_bench, logic_reset | 0 each | 0 failures, 0 unknown outputs | Icarus | RTL and gate netlist | logic |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | | not built | | | |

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
| out1 to out4 | output | sampled outputs, valid from +98.5 us to +108.5 us of each frame |
| clk | input | 1 MHz, edges of 0.2 ns (1 ns edges dropped a cds pulse at tt and fast, doc/failures.rst) |
| rst_n | input | asynchronous reset, active low; the integrators stay in reset while it is low |
| phi_rst | input | reset request, high in cycles 0 to 3 of each frame |
| phi_smp | input | sample request, its rise in cycle 6 starts the window |

## Frame timing

The sequencer synchronises both requests with two flops and one output register, so its
outputs follow each request edge by about 2.5 us. Times are from the rise of phi_rst.

| Signal | High | Function |
|---|---|---|
| rst | +2.5 to +6.5 us | T-switch closed, Cint shorted, OTA at unity gain |
| mid | except +1.5 to +7.5 us | T-switch middle node tied to vcm |
| smp | +8.5 to +96.5 us, 88 cycles | hold capacitor tracks int, after its plate is taken to vcm for about 0.9 us |
| cds | +8.5 to +16.5 us, 8 cycles | follower side of the hold capacitor clamped to vcm |

The window runs from the fall of cds to the fall of smp and is exactly 80 clock cycles.
The fall of phi_smp is not used.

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
