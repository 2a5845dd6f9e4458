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
  logic [CHANNELS-1:0]   above = '0, below = '0, monitor, ehi, elo;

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

  // ELECTRODE MONITOR MODEL
  // Each comparator decides 200 ns after its strobe rises and is unknown while
  // the strobe is low.
  logic [CHANNELS-1:0] leak_high = '0, leak_low = '0;   // electrode outside the window

  for (genvar k = 0; k < CHANNELS; k++) begin : emon
    always @(posedge monitor[k]) begin
      #200;
      {above[k], below[k]} = {leak_high[k], leak_low[k]};
    end
    always @(negedge monitor[k]) {above[k], below[k]} = 2'bxx;
  end

  monitor_check #(.CHANNELS(CHANNELS)) check_monitor (.*);

  // EDGE TIMES
  // The edge that ends each channel's drive of ELEC, that starts its pulse, and
  // those of its strobe and flags.
  realtime elec_off [CHANNELS], pulse_edge [CHANNELS], strobe_rose [CHANNELS];
  realtime ehi_rose [CHANNELS], ehi_fell [CHANNELS], elo_rose [CHANNELS], elo_fell [CHANNELS];
  int      strobe_count [CHANNELS], pulse_count [CHANNELS], holding_clocks [CHANNELS];
  logic [CHANNELS-1:0] prime_was = '0;

  for (genvar k = 0; k < CHANNELS; k++) begin : edges
    initial {strobe_count[k], pulse_count[k], holding_clocks[k]} = '0;
    always @(negedge n_elec[k]) elec_off[k] = $realtime;
    always @(posedge monitor[k]) begin
      strobe_rose[k] = $realtime;
      strobe_count[k]++;
    end
    always @(posedge ehi[k]) ehi_rose[k] = $realtime;
    always @(negedge ehi[k]) ehi_fell[k] = $realtime;
    always @(posedge elo[k]) elo_rose[k] = $realtime;
    always @(negedge elo[k]) elo_fell[k] = $realtime;
  end

  always @(posedge clk) begin
    logic [CHANNELS-1:0] prime;
    #1;
    prime = p_cal & n_cal & ~mf_enable;
    for (int k = 0; k < CHANNELS; k++) begin
      if (prime[k] && !prime_was[k]) begin
        pulse_edge[k] = $realtime - 1;
        pulse_count[k]++;
      end
      if (p_elec[k] && n_elec[k]) holding_clocks[k]++;
    end
    prime_was = prime;
  end

  // Exactly one new strobe on each channel in once, none on the others.
  int strobes_before [CHANNELS];

  task automatic mark_strobes();
    for (int k = 0; k < CHANNELS; k++) strobes_before[k] = strobe_count[k];
  endtask

  task automatic expect_strobes(input logic [CHANNELS-1:0] once, input string what);
    for (int k = 0; k < CHANNELS; k++)
      expect_that(strobe_count[k] - strobes_before[k] == int'(once[k]),
                  $sformatf("%s: %0d strobes on channel %0d, expected %0d", what,
                            strobe_count[k] - strobes_before[k], k, once[k]));
  endtask

  task automatic expect_flags(input logic [CHANNELS-1:0] high, input logic [CHANNELS-1:0] low,
                              input string what);
    expect_that(ehi === high && elo === low,
                $sformatf("%s: EHI %b, ELO %b, expected %b and %b", what, ehi, elo, high, low));
  endtask

  // MODES
  task automatic pulse_on(input int k, input int width_clocks);
    @(negedge clk) stim[k] = 1'b1;
    clocks(width_clocks);
    @(negedge clk) stim[k] = 1'b0;
  endtask

  task automatic check_on(input int k, input int length_clocks);
    @(negedge clk) check[k] = 1'b1;
    clocks(length_clocks);
    @(negedge clk) check[k] = 1'b0;
  endtask

  // STIM rises every period_clocks clocks. pulse_on waits for a falling edge of its own.
  task automatic pulse_train(input int k, input int width_clocks, input int period_clocks, input int count);
    repeat (count) begin
      pulse_on(k, width_clocks);
      repeat (period_clocks - width_clocks - 1) @(negedge clk);
    end
  endtask

  // READY OF EVERY CHANNEL AFTER RESET
  int ready_clock [CHANNELS];
  int clock_count;

  task automatic release_reset(input string what);
    @(negedge clk) rst_n = 1'b1;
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
                  $sformatf("%s: READY[%0d] %0d clocks after RST_N, not %0d", what, k, ready_clock[k], 22 + 11 * k));
      expect_that(trim[5*k+:5] == expected_trim(k, code[5*k+:5]),
                  $sformatf("%s: channel %0d trim %0d, expected %0d", what, k, trim[5*k+:5],
                            expected_trim(k, code[5*k+:5])));
    end
  endtask

  realtime first_reading, second_reading;
  int      kept_before;

  initial begin
    $timeformat(-6, 3, " us", 0);
    code = {5'd9, 5'd31, 5'd4, 5'd17};
    #(3 * PERIOD);
    release_reset("reset");
    expect_flags('0, '0, "after reset");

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

    // ELECTRODE MONITOR
    // A leak on channel 2 shows in the reading one clock after its cathodic phase.
    mark_strobes();
    leak_high[2] = 1'b1;
    pulse_on(2, 20);
    clocks(40);
    expect_strobes(4'b0100, "pulse on channel 2");
    expect_flags(4'b0100, '0, "leak on channel 2");
    expect_that(strobe_rose[2] == elec_off[2] + PERIOD / 2, "strobe not half a clock after the cathodic phase");
    expect_that(ehi_rose[2] == elec_off[2] + PERIOD, "EHI[2] not read on the edge after the strobe");
    leak_high[2] = 1'b0;

    // The flag holds through a clean CHECK on its channel and a pulse on another.
    mark_strobes();
    check_on(2, 12);
    pulse_on(0, 10);
    clocks(100);
    expect_strobes(4'b0101, "CHECK on channel 2 and pulse on channel 0");
    expect_flags(4'b0100, '0, "EHI[2] held");

    // The next pulse clears it on its first edge.
    pulse_on(2, 20);
    clocks(40);
    expect_flags('0, '0, "after a clean pulse on channel 2");
    expect_that(ehi_fell[2] == pulse_edge[2], "EHI[2] not cleared on the edge that starts the next pulse");

    // A failed calibration shows in CHECK, read on the edge that ends it, while
    // both DACs still drive ELEC.
    mark_strobes();
    leak_low[1] = 1'b1;
    check_on(1, 12);
    clocks(10);
    expect_strobes(4'b0010, "CHECK on channel 1");
    expect_flags('0, 4'b0010, "low electrode in CHECK on channel 1");
    expect_that(strobe_rose[1] == elec_off[1] - PERIOD / 2, "strobe not in the middle of CHECK's last clock");
    expect_that(elo_rose[1] == elec_off[1], "ELO[1] not read on the edge that ends CHECK");
    leak_low[1] = 1'b0;

    check_on(1, 12);
    clocks(10);
    expect_flags('0, 4'b0010, "ELO[1] held through a clean CHECK");
    pulse_on(1, 5);
    clocks(25);
    expect_flags('0, '0, "after a pulse on channel 1");
    expect_that(elo_fell[1] == pulse_edge[1], "ELO[1] not cleared on the edge that starts the next pulse");

    // CHECK falling during its ACAL keeps one holding clock, strobed as usual.
    mark_strobes();
    holding_clocks[3] = 0;
    leak_high[3] = 1'b1;
    check_on(3, 2);
    clocks(20);
    expect_that(holding_clocks[3] == 1, $sformatf("%0d holding clocks in a CHECK shorter than its ACAL", holding_clocks[3]));
    expect_strobes(4'b1000, "CHECK shorter than its ACAL");
    expect_that(strobe_rose[3] == elec_off[3] - PERIOD / 2, "strobe not in the middle of the short CHECK's last clock");
    expect_flags(4'b1000, '0, "high electrode in a short CHECK on channel 3");
    leak_high[3] = 1'b0;

    // 20-clock pulses at the 47-clock period: each reading falls on the edge that
    // starts the next pulse, and belongs to the pulse before. The first reads low,
    // the second high and the third clean.
    mark_strobes();
    pulse_count[0] = 0;
    kept_before = check_monitor.kept_readings[0];
    leak_low[0] = 1'b1;
    fork
      pulse_train(0, 20, 47, 3);
      begin
        @(posedge monitor[0]);
        #1000 {leak_high[0], leak_low[0]} = 2'b10;
        @(posedge clk) first_reading = $realtime;
        #2;
        expect_that(pulse_edge[0] == first_reading, "the first reading is not on the edge that starts the second pulse");
        expect_that(elo[0] && !ehi[0], "ELO[0] from the first pulse not kept as the second starts");
        @(posedge monitor[0]);
        #1000 leak_high[0] = 1'b0;
        @(posedge clk) second_reading = $realtime;
        #2;
        expect_that(pulse_edge[0] == second_reading, "the second reading is not on the edge that starts the third pulse");
        expect_that(ehi[0] && !elo[0], "ELO[0] not cleared, or EHI[0] from the second pulse not kept, as the third starts");
      end
    join
    clocks(40);
    expect_that(pulse_count[0] == 3, $sformatf("%0d pulses at the 47-clock period, not 3", pulse_count[0]));
    expect_that(second_reading == first_reading + 47 * PERIOD, "readings not 47 clocks apart");
    expect_that(check_monitor.kept_readings[0] - kept_before == 2,
                $sformatf("%0d readings on a pulse's first edge, not 2", check_monitor.kept_readings[0] - kept_before));
    expect_that(strobe_count[0] - strobes_before[0] == 3,
                $sformatf("%0d strobes in three pulses", strobe_count[0] - strobes_before[0]));
    expect_that(elo_rose[0] == first_reading && elo_fell[0] == second_reading,
                "ELO[0] not held from the first reading to the third pulse");
    expect_that(ehi_rose[0] == second_reading, "EHI[0] not set by the second reading");
    expect_flags(4'b1001, '0, "after the 47-clock train");

    // Every channel at once, each reading its own electrode.
    mark_strobes();
    leak_high = 4'b1001;
    leak_low  = 4'b0010;
    @(negedge clk) stim = '1;
    clocks(10);
    @(negedge clk) stim = '0;
    clocks(40);
    expect_strobes('1, "pulses on every channel");
    expect_flags(4'b1001, 4'b0010, "pulses on every channel");
    for (int k = 1; k < CHANNELS; k++)
      expect_that(strobe_rose[k] == strobe_rose[0], $sformatf("channel %0d strobed apart from channel 0", k));
    {leak_high, leak_low} = '0;

    // Reset clears the flags at once and drops a strobe in flight unread.
    leak_high[2] = 1'b1;
    pulse_on(2, 5);
    @(posedge monitor[2]);
    #1000 rst_n = 1'b0;
    #10;
    expect_that(monitor === '0, "monitor strobe survives reset");
    expect_flags('0, '0, "in reset");
    clocks(3);
    release_reset("second reset");
    expect_flags('0, '0, "after the second reset");
    leak_high[2] = 1'b0;

    checks += check_monitor.checks;
    failures += check_monitor.failures;
    $display("seq4_tb: %0d checks, %0d failures", checks, failures);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "seq4_tb failed");
    $finish;
  end

  initial begin
    #(3000.0 * PERIOD);
    $fatal(1, "seq4_tb: time limit");
  end

endmodule
