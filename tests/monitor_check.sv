// Checker of the electrode monitor's strobe and flags, read from the sequencer's outputs.
`timescale 1ns / 1ps

module monitor_check #(
    parameter int CHANNELS = 1
) (
    input logic                clk,
    input logic                rst_n,
    input logic [CHANNELS-1:0] p_elec,
    input logic [CHANNELS-1:0] n_elec,
    input logic [CHANNELS-1:0] p_cal,
    input logic [CHANNELS-1:0] n_cal,
    input logic [CHANNELS-1:0] mf_enable,
    input logic [CHANNELS-1:0] monitor,
    input logic [CHANNELS-1:0] above,
    input logic [CHANNELS-1:0] below,
    input logic [CHANNELS-1:0] ehi,
    input logic [CHANNELS-1:0] elo
);

  // BOOKKEEPING
  int checks = 0, failures = 0;
  int kept_readings [CHANNELS];      // readings taken on the edge that starts a pulse

  task automatic expect_that(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  initial
    for (int k = 0; k < CHANNELS; k++) kept_readings[k] = 0;

  // FALLING EDGES ONLY
  realtime last_fall = 0;
  always @(negedge clk) last_fall = $realtime;
  always @(monitor)
    if (rst_n === 1'b1)
      expect_that(!clk && $realtime == last_fall, $sformatf("monitor strobes %b changed off a falling clock edge", monitor));

  // CLOCK HISTORY
  // Read 1 ns after each edge. A clock has both DACs on ELEC only in CHECK's
  // holding part, the nDAC alone only in a cathodic phase, and both DACs into
  // CAL without Mf's bias only in the priming clock that starts a pulse.
  logic [CHANNELS-1:0] both_was = '0, cathodic_was = '0, cathodic_before = '0, prime_was = '0;
  logic [CHANNELS-1:0] strobe_was = '0, ehi_want = '0, elo_want = '0;

  always @(negedge clk) begin
    #1;
    strobe_was = monitor;
  end

  always @(posedge clk) begin
    logic [CHANNELS-1:0] both, cathodic, prime, pulse_start, strobe_want;
    #1;
    both        = p_elec & n_elec;
    cathodic    = n_elec & ~p_elec;
    prime       = p_cal & n_cal & ~mf_enable;
    pulse_start = prime & ~prime_was;

    if (rst_n !== 1'b1) begin
      expect_that(monitor === '0 && ehi === '0 && elo === '0,
                  $sformatf("monitor %b, EHI %b, ELO %b in reset", monitor, ehi, elo));
      {both_was, cathodic_was, cathodic_before, prime_was, strobe_was, ehi_want, elo_want} = '0;
    end else begin
      // The clock just ended was the last of a CHECK, or the first after a cathodic phase.
      strobe_want = (both_was & ~both) | (cathodic_before & ~cathodic_was);
      for (int k = 0; k < CHANNELS; k++) begin
        if (strobe_was[k] !== 1'b0 || strobe_want[k])
          expect_that(strobe_was[k] === strobe_want[k],
                      $sformatf("channel %0d: monitor strobe %b in a clock that %s", k, strobe_was[k],
                                strobe_want[k] ? "ends a CHECK or follows a cathodic phase" : "wants none"));
        if (strobe_was[k]) begin
          expect_that(!$isunknown(above[k]) && !$isunknown(below[k]),
                      $sformatf("channel %0d: monitor unread at its strobe, above %b, below %b", k, above[k], below[k]));
          if (pulse_start[k]) kept_readings[k]++;
        end
      end

      // Set by a reading and held until a pulse starts. A reading on that edge is kept.
      ehi_want = (ehi_want & ~pulse_start) | (strobe_was & above);
      elo_want = (elo_want & ~pulse_start) | (strobe_was & below);
      expect_that(ehi === ehi_want && elo === elo_want,
                  $sformatf("EHI %b, ELO %b, expected %b and %b", ehi, elo, ehi_want, elo_want));

      cathodic_before = cathodic_was;
      {both_was, cathodic_was, prime_was} = {both, cathodic, prime};
    end
  end

endmodule
