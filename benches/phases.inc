* frame phases from the bench, timed as tia_seq makes them
* Frame n starts at 20 us + n x 100 us. rst is high from +2.5 to +6.5 us (and through
* power-up), mid is low from +1.5 to +7.5 us, smp is high from +8.5 to +100.5 us and
* cds from +8.5 to +20.5 us. The clamp level is read at +20 us, the held output at +105 us.
* The sources stand in for the sequencer's output register. The line drivers are the
* macro's own, on the bench's vdd, so supply ripple reaches the switch levels.
Vrst rst_q 0 pulse({vdd} 0 26.5u 1n 1n 96u 100u)
Vmid mid_q 0 pulse(0 {vdd} 27.5u 1n 1n 94u 100u)
Vsmp smp_q 0 pulse(0 {vdd} 28.5u 1n 1n 92u 100u)
Vcds cds_q 0 pulse(0 {vdd} 28.5u 1n 1n 12u 100u)

* line drivers
XDR1 rst_q 0 0 vdd vdd rst sky130_fd_sc_hd__buf_4
XDR2 mid_q 0 0 vdd vdd mid sky130_fd_sc_hd__buf_4
XDR3 smp_q 0 0 vdd vdd smp sky130_fd_sc_hd__buf_4
XDR4 cds_q 0 0 vdd vdd cds sky130_fd_sc_hd__buf_4
