// Directed testbench of the sequencer with four channels on one SAR engine.
`timescale 1ns / 1ps

module seq4_tb;

  localparam real PERIOD   = 5000.0;
  localparam int  CHANNELS = 4;

  logic                  clk = 1'b0, rst_n = 1'b0;
  logic [5*CHANNELS-1:0] code;
  logic [CHANNELS-1:0]   stim = '0, check = '0;
  logic                  cmp = 1'b0;
  logic [CHANNELS-1:0]   ready, p_elec, p_cal, n_elec, n_cal, offset, s5, mc_release, mf_enable, eq, mux;
  logic [5*CHANNELS-1:0] trim, pbits, nbits;
  logic                  strobe, cmp_reset;

  seq #(.CHANNELS(CHANNELS)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "bench_common.svh"

  // COMPARATOR MODEL
  // Each channel's source and sink with gains of their own; the comparator sees
  // the channel whose mux is closed.
  real gain_n [CHANNELS] = '{0.93, 0.97, 0.90, 1.00};

  function automatic logic [4:0] expected_trim(input int k, input logic [4:0] value);
    logic [4:0] best = 0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (5.0 * value > 6.0 * gain_n[k] * candidate + 1.5) best = candidate[4:0];
    return best;
  endfunction

  int selected;
  always @(posedge strobe) begin
    selected = -1;
    for (int k = 0; k < CHANNELS; k++) if (mux[k]) selected = k;
    if (selected >= 0)
      cmp <= 5.0 * pbits[5*selected+:5] > 6.0 * gain_n[selected] * nbits[5*selected+:5] + 1.5 * offset[selected];
  end

  // SHARED COMPARATOR
  // At most one mux is closed, only in that channel's SAR, and the comparator's
  // input node is reset whenever none is.
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      expect_that($onehot0(mux), $sformatf("muxes %b closed together", mux));
      expect_that(cmp_reset == (mux == '0), $sformatf("comparator reset %b with muxes %b", cmp_reset, mux));
      if (strobe) expect_that(mux != '0, "strobe with no mux closed");
    end
  end

  // READY OF EVERY CHANNEL AFTER RESET
  int ready_clock [CHANNELS];
  int clock_count;

  initial begin
    $timeformat(-6, 3, " us", 0);
    code = {5'd9, 5'd31, 5'd4, 5'd17};
    #(3 * PERIOD) rst_n = 1'b1;
    for (int k = 0; k < CHANNELS; k++) ready_clock[k] = 0;
    clock_count = 0;
    while (clock_count < 120 && ready != '1) begin
      @(posedge clk);
      clock_count++;
      #1;
      for (int k = 0; k < CHANNELS; k++) if (ready[k] && ready_clock[k] == 0) ready_clock[k] = clock_count;
    end
    for (int k = 0; k < CHANNELS; k++) begin
      expect_that(ready_clock[k] == 22 + 11 * k,
                  $sformatf("READY[%0d] %0d clocks after RST_N, not %0d", k, ready_clock[k], 22 + 11 * k));
      expect_that(trim[5*k+:5] == expected_trim(k, code[5*k+:5]),
                  $sformatf("channel %0d: trim %0d, expected %0d", k, trim[5*k+:5], expected_trim(k, code[5*k+:5])));
    end

    // A PULSE DURING ANOTHER CHANNEL'S SAR
    // Channels 1 and 2 take new codes together and are served in turn; channel 0
    // starts a pulse meanwhile and must not wait.
    @(negedge clk) begin
      code[5*1+:5] = 5'd12;
      code[5*2+:5] = 5'd27;
    end
    clocks(5);
    @(negedge clk) stim[0] = 1'b1;
    clocks(8);
    expect_that(mux[1] || mux[2], "channel 1 or 2 in its SAR");
    expect_that(p_elec[0], "channel 0's pulse runs during another channel's SAR");
    @(negedge clk) stim[0] = 1'b0;
    clocks(40);
    expect_that(ready == '1, $sformatf("READY %b after the SARs and the pulse", ready));
    for (int k = 1; k <= 2; k++)
      expect_that(trim[5*k+:5] == expected_trim(k, code[5*k+:5]),
                  $sformatf("channel %0d: trim %0d, expected %0d", k, trim[5*k+:5], expected_trim(k, code[5*k+:5])));

    $display("seq4_tb: %0d checks, %0d failures", checks, failures);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "seq4_tb failed");
    $finish;
  end

  initial begin
    #(1000.0 * PERIOD);
    $fatal(1, "seq4_tb: time limit");
  end

endmodule
