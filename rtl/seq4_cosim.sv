// Packs the four-channel sequencer's ports into vectors of at most 32 bits for ngspice's d_cosim.
`timescale 1ns / 1ps

// The Icarus shim of d_cosim keeps each port's value in 32 bits, so no port
// here is wider. Within each vector channel 3 comes first.
module seq4_cosim (
    input  logic [2:0]  control,    // {cmp, rst_n, clk}
    input  logic [19:0] code,       // {code3, code2, code1, code0}
    input  logic [15:0] pins,       // {below, above, check, stim}
    output logic [19:0] trim,
    output logic [19:0] pbits,
    output logic [19:0] nbits,
    output logic [27:0] steering,   // {p_elec, p_cal, n_elec, n_cal, offset, s5, mc_release}
    output logic [27:0] status,     // {mf_enable, eq, mux, ready, monitor, ehi, elo}
    output logic [1:0]  shared      // {cmp_reset, strobe}
);

  seq #(.CHANNELS(4)) core (
      .clk       (control[0]),
      .rst_n     (control[1]),
      .cmp       (control[2]),
      .code      (code),
      .stim      (pins[3:0]),
      .check     (pins[7:4]),
      .above     (pins[11:8]),
      .below     (pins[15:12]),
      .ready     (status[15:12]),
      .trim      (trim),
      .pbits     (pbits),
      .p_elec    (steering[27:24]),
      .p_cal     (steering[23:20]),
      .nbits     (nbits),
      .n_elec    (steering[19:16]),
      .n_cal     (steering[15:12]),
      .offset    (steering[11:8]),
      .s5        (steering[7:4]),
      .mc_release(steering[3:0]),
      .mf_enable (status[27:24]),
      .eq        (status[23:20]),
      .mux       (status[19:16]),
      .monitor   (status[11:8]),
      .ehi       (status[7:4]),
      .elo       (status[3:0]),
      .strobe    (shared[0]),
      .cmp_reset (shared[1])
  );

endmodule
