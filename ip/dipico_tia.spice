.subckt dipico_tia vdd vss vcm el1 el2 el3 el4 out1 out2 out3 out4 clk rst_n phi_rst phi_smp

XAFE vdd vss vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe
XSEQ clk rst_n phi_rst phi_smp rst_q mid_q smp_q cds_q vdd vss tia_seq

* line drivers
* The flops do not drive the switch lines themselves. Loaded with the four channels,
* their outputs slowed enough that the window counter lost counts in ngspice. The clock
* reaches the flops through the clock tree of the stock flow. Benches give clk edges of
* 0.2 ns, because with 2 ns edges the gate netlist lost or added window cycles in ngspice
* at tt and fast, for a cause not yet settled.
XDR1 rst_q vss vss vdd vdd rst sky130_fd_sc_hd__buf_4
XDR2 mid_q vss vss vdd vdd mid sky130_fd_sc_hd__buf_4
XDR3 smp_q vss vss vdd vdd smp sky130_fd_sc_hd__buf_4
XDR4 cds_q vss vss vdd vdd cds sky130_fd_sc_hd__buf_4

.ends
