module outputs (clk,
    held);
 input clk;
 output held;

 sky130_fd_sc_hd__dfrtp_1 held_flop (.D(clk), .Q(q_held), .RESET_B(clk), .CLK(clk));
 sky130_fd_sc_hd__buf_2 output1 .A(q_held), .X(held);
endmodule
