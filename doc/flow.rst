Sequencer layout
================

The sequencer tia_seq is taken from its RTL (rtl/tia_seq.sv) to a routed layout by the
stock OpenROAD flow on the sky130hd platform with the sky130_fd_sc_hd cells. flow/run.sh
runs the flow's make with flow/config.mk, and every working and result file is placed
under build/flow. `make flow` runs it whenever the RTL or a file in flow/ changes, and
then the whole flow is run afresh, because the flow's own make tracks none of the
project's settings. `make logic` converts the final netlist (6_final.v) to
build/tia_seq.spice for the benches, and the logic testbench runs on the same netlist
with the kit's cell Verilog. The flow's own `make lvs` fails as installed and is not used.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - clk, 1000 ns period, uncertainty 0.5 ns for setup and 0.1 ns for hold
   * - Input transition
     - 1.2 ns on every input, clk included
   * - phi_rst, phi_smp, rst_n
     - at most 100 ns to the first flop, no hold or removal check
   * - Outputs
     - 5 fF load, valid within 500 ns of the clock edge
   * - Repair corners
     - ss at -40 C and 1.60 V (slow), ff at -40 C and 1.95 V (fast)
   * - Hold margin
     - 0.2 ns (HOLD_SLACK_MARGIN)
   * - Timing repair
     - after the clock tree, in POST_CTS_TCL, with the tree marked as built
   * - Die and core
     - 60 um by 60 um, core from (5.52, 5.44) to (54.74, 54.40) um
   * - Placement density
     - 0.5

The bench's inputs have 2 ns edges from rail to rail behind 1 kOhm, which is 1.2 ns
between 20 and 80%, the thresholds at which the Liberty measures slew. phi_rst and
phi_smp are asynchronous to clk and enter two-flop synchronisers. rst_n is an
asynchronous reset whose release needs no synchroniser, because at its release only
the synchronisers' first stages can have an input that differs from their reset value.
Their paths therefore keep only the 100 ns bound.

The library views just outside the sign-off corners were chosen, because the kit has
none at 1.62 V, 1.98 V, 0 C or 70 C.

Timing and violations
---------------------

The bench flow (tools/flow_bench.py) reads the flow's final database and its
extracted parasitics (6_final.odb and 6_final.spef) in one OpenROAD session per
corner, each with that corner's Liberty alone, the project's SDC with the clock
propagated, and a 5% derate on early and late delays. It prints the worse of the
setup and hold slack at each corner, and counts as violations the detailed router's
DRC errors, the nets that break the antenna rule and every signal net without wires.
It reuses the flow's results when the flow's make finds them up to date, and fails
without printing a figure when they are missing or a report cannot be read.

The figures below are from the flow bench of the clean-clone CI run of commit ad5ecd2
(its command.log), in which flow_violations, flow_slack_slow, flow_slack_fast and
flow_derate were all met. The hold margin was 0.2 ns until commit 8d2a077 and is now
0.05 ns, which leaves out four dlygate4sd3 (doc/ci_time.rst). The worst paths were
read from the final timing reports (6_finish.rpt) of the runs on commits 3f76b84 and
d1b5dee, with the hold margin of 0.2 ns, and their slack is not repeated here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Violations after detailed routing
     - 0
   * - Worst slack at slow
     - 0.562 ns (hold)
   * - Worst slack at fast
     - 0.114 ns (hold)
   * - Worst setup slack at slow and fast
     - 98.79 ns and 99.62 ns (phi_smp to its first flop, against the 100 ns bound)
   * - Derate
     - 5%
   * - Cell area
     - 812.0 um2, of which 37.5 um2 are tap cells
   * - Cells
     - 93, of which 30 are tap cells
   * - Die area
     - 3600 um2
   * - Flow wall time
     - 47 s in the clean-clone CI run of commit ad5ecd2, with 4 threads

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Use
   * - dfrtp_1, dfstp_1
     - 10, 6
     - registers, each with its asynchronous reset or set
   * - clkbuf_8, clkinv_1
     - 3, 1
     - clock tree and its dummy load
   * - clkdlybuf4s15_1, buf_4
     - 7, 1
     - port buffers and the reset fan-out
   * - others
     - 35
     - counter and output logic

Logic SPICE
-----------

tools/gates2spice.py reads the final netlist through Yosys, which takes the Liberty
cells as black boxes and writes a JSON netlist naming every pin, and connects each
instance by pin name in the order of the kit's own .subckt line. The subcircuit ports
follow the order that dipico_tia uses. Cells that have supply pins alone (decap, fill,
tap) would be left out, and the final netlist has none. Unconnected outputs get a node
of their own, and a cell that the kit's SPICE lacks, an open input, an undefined value
or a damaged JSON file stops the conversion.
