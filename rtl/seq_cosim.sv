// Packs seq's ports into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module seq_cosim #(
    parameter int CHANNELS = 1
) (
    input  logic [9*CHANNELS+2:0]  din,    // {below, above, cmp, check, stim, code, rst_n, clk}
    output logic [29*CHANNELS+1:0] dout    // {elo, ehi, monitor, cmp_reset, strobe, mux, eq, mf_enable, mc_release, s5, offset, n_cal, n_elec, nbits, p_cal, p_elec, pbits, trim, ready}
);

  localparam int C = CHANNELS;

  seq #(.CHANNELS(C)) core (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .code      (din[2+:5*C]),
      .stim      (din[2+5*C+:C]),
      .check     (din[2+6*C+:C]),
      .cmp       (din[2+7*C]),
      .above     (din[3+7*C+:C]),
      .below     (din[3+8*C+:C]),
      .ready     (dout[0+:C]),
      .trim      (dout[C+:5*C]),
      .pbits     (dout[6*C+:5*C]),
      .p_elec    (dout[11*C+:C]),
      .p_cal     (dout[12*C+:C]),
      .nbits     (dout[13*C+:5*C]),
      .n_elec    (dout[18*C+:C]),
      .n_cal     (dout[19*C+:C]),
      .offset    (dout[20*C+:C]),
      .s5        (dout[21*C+:C]),
      .mc_release(dout[22*C+:C]),
      .mf_enable (dout[23*C+:C]),
      .eq        (dout[24*C+:C]),
      .mux       (dout[25*C+:C]),
      .strobe    (dout[26*C]),
      .cmp_reset (dout[26*C+1]),
      .monitor   (dout[26*C+2+:C]),
      .ehi       (dout[27*C+2+:C]),
      .elo       (dout[28*C+2+:C])
  );

endmodule
