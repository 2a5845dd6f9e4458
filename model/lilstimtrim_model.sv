// Real-number model of one stimulator channel around the real sequencer.
`timescale 1ns / 1ps

module lilstimtrim_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code,
    input  logic       stim,
    input  logic       check,
    output logic       ready,
    output logic [4:0] trim,
    output real        i_elec,   // into the electrode, anodic positive
    output real        q_elec    // delivered since time zero
);

  // SEQUENCER
  logic       cmp;
  logic [4:0] pbits, nbits;
  logic       p_elec, p_cal, n_elec, n_cal, offset, s5, mc_release, mf_enable, eq, mux, strobe, cmp_reset;

  seq u_seq (
      .clk       (clk),
      .rst_n     (rst_n),
      .code      (code),
      .stim      (stim),
      .check     (check),
      .cmp       (cmp),
      .ready     (ready),
      .trim      (trim),
      .pbits     (pbits),
      .p_elec    (p_elec),
      .p_cal     (p_cal),
      .nbits     (nbits),
      .n_elec    (n_elec),
      .n_cal     (n_cal),
      .offset    (offset),
      .s5        (s5),
      .mc_release(mc_release),
      .mf_enable (mf_enable),
      .eq        (eq),
      .mux       (mux),
      .strobe    (strobe),
      .cmp_reset (cmp_reset),
      .above     (1'b0),
      .below     (1'b0),
      .monitor   (),
      .ehi       (),
      .elo       ()
  );

  // CHANNEL
  // The comparator reads this channel alone, so its mux needs no model.
  channel_model u_channel (
      .clk        (clk),
      .rst_n      (rst_n),
      .pbits      (pbits),
      .p_elec     (p_elec),
      .nbits      (nbits),
      .n_elec     (n_elec),
      .offset     (offset),
      .s5         (s5),
      .mc_release (mc_release),
      .strobe     (strobe),
      .cal_inject (0.0),
      .elec_inject(0.0),
      .cmp        (cmp),
      .i_elec     (i_elec),
      .q_elec     (q_elec),
      .v_elec     ()
  );

endmodule
