// ports and pins are given out of the kit's order on purpose
module small (q,
    z,
    clk,
    rst_n,
    a,
    b);
 output q;
 output z;
 input clk;
 input rst_n;
 input a;
 input b;

 wire n1;
 wire \q_int ;

 sky130_fd_sc_hd__nand2_1 g1 (.Y(n1),
    .B(a),
    .A(b));
 sky130_fd_sc_hd__dfrtp_1 \ff$_DFF_PN0_  (.Q(\q_int ),
    .RESET_B(rst_n),
    .D(n1),
    .CLK(clk));
 sky130_fd_sc_hd__clkbuf_1 output1 (.X(q),
    .A(\q_int ));
 sky130_fd_sc_hd__ha_1 half (.COUT(z),
    .B(\q_int ),
    .A(a));
 sky130_fd_sc_hd__decap_3 FILLER_1 ();
endmodule
