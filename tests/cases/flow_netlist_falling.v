module falling (clk,
    d,
    hold,
    inverted);
 input clk;
 input d;
 output hold;
 output inverted;

 wire q_hold;
 wire q_inverted;

 sky130_fd_sc_hd__dfrtn_1 \hold_falling$_DFF_NN0_  (.D(d),
    .Q(q_hold),
    .RESET_B(d),
    .CLK_N(clk));
 sky130_fd_sc_hd__buf_2 output1 (.A(q_hold),
    .X(hold));
 sky130_fd_sc_hd__dfrtn_1 inverted_flop (.D(d),
    .Q(q_inverted),
    .RESET_B(d),
    .CLK_N(clk));
 sky130_fd_sc_hd__inv_1 output2 (.A(q_inverted),
    .Y(inverted));
endmodule
