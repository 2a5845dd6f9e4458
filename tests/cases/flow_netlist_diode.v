module diode (clk,
    d,
    held);
 input clk;
 input d;
 output held;

 wire q_held;

 sky130_fd_sc_hd__dfrtp_1 held_flop (.D(d),
    .Q(q_held),
    .RESET_B(d),
    .CLK(clk));
 // an antenna diode on the flip-flop's output net
 sky130_fd_sc_hd__diode_2 ANTENNA_output1_A (.DIODE(q_held));
 sky130_fd_sc_hd__buf_2 output1 (.A(q_held),
    .X(held));
endmodule
