.subckt small clk rst_n a b q z vdd vss
Xff__DFF_PN0_ clk n1 rst_n vss vss vdd vdd q_int sky130_fd_sc_hd__dfrtp_1
Xg1 b a vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_1
Xhalf a q_int vss vss vdd vdd z half_SUM_open sky130_fd_sc_hd__ha_1
Xoutput1 q_int vss vss vdd vdd q sky130_fd_sc_hd__clkbuf_1
.ends small
