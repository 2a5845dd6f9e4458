// Packs seq's ports into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module seq_cosim (
    input  logic [9:0]  din,    // {cmp, check, stim, code[4:0], rst_n, clk}
    output logic [25:0] dout    // {strobe, eq, mf_enable, mc_release, s5, offset, n_cal, n_elec, nbits, p_cal, p_elec, pbits, trim, ready}
);

  seq core (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .code      (din[6:2]),
      .stim      (din[7]),
      .check     (din[8]),
      .cmp       (din[9]),
      .ready     (dout[0]),
      .trim      (dout[5:1]),
      .pbits     (dout[10:6]),
      .p_elec    (dout[11]),
      .p_cal     (dout[12]),
      .nbits     (dout[17:13]),
      .n_elec    (dout[18]),
      .n_cal     (dout[19]),
      .offset    (dout[20]),
      .s5        (dout[21]),
      .mc_release(dout[22]),
      .mf_enable (dout[23]),
      .eq        (dout[24]),
      .strobe    (dout[25])
  );

endmodule
