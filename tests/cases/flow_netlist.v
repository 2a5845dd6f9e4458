module outputs (clk,
    d,
    held,
    gated,
    direct,
    pair);
 input clk;
 input d;
 output held;
 output gated;
 output direct;
 output [1:0] pair;

 wire q_held;
 wire q_gated;
 wire q_pair;
 wire \buffered[0] ;
 wire buffered_1;
 wire gated_net;

 sky130_fd_sc_hd__dfrtp_1 \held$_DFF_PN0_  (.D(d),
    .Q(q_held),
    .RESET_B(d),
    .CLK(clk));
 sky130_fd_sc_hd__buf_2 hold_buffer (.A(q_held),
    .X(\buffered[0] ));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (.A(\buffered[0] ),
    .X(held));
 sky130_fd_sc_hd__dfrtp_1 \gated$_DFF_PN0_  (.D(d),
    .Q(q_gated),
    .RESET_B(d),
    .CLK(clk));
 // an AND gate between the flip-flop and its output
 sky130_fd_sc_hd__and2_1 gate (.A(q_gated),
    .B(d),
    .X(gated_net));
 sky130_fd_sc_hd__buf_2 output2 (.A(gated_net),
    .X(gated));
 sky130_fd_sc_hd__dfstp_1 direct_flop (.D(d),
    .Q(direct),
    .SET_B(d),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 pair_flop (.D(d),
    .Q(q_pair),
    .RESET_B(d),
    .CLK(clk));
 assign pair[0] = q_pair;
 sky130_fd_sc_hd__inv_1 pair_inverter (.A(q_pair),
    .Y(pair[1]));
endmodule
