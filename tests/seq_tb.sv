// Directed testbench of the sequencer's mode and SAR sequences.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 5000.0;

  logic       clk = 1'b0, rst_n = 1'b0, stim = 1'b0, check = 1'b0;
  logic [4:0] code = 5'd0;
  logic       cmp;
  logic       ready, p_elec, p_cal, n_elec, n_cal, offset, s5, mc_release, mf_enable, eq, mux, strobe, cmp_reset;
  logic [4:0] trim, pbits, nbits;
  logic       above = 1'b0, below = 1'b0;   // no monitor on the single channel
  logic       monitor, ehi, elo;

  seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // Source and sink with unequal gains, so the trim differs from the code.
  real gain_p = 1.000, gain_n = 0.93;
  real source_ua, sink_ua;
  assign source_ua = 5.0 * gain_p * pbits;
  assign sink_ua   = 6.0 * gain_n * nbits + 1.5 * offset;
  always @(posedge strobe) cmp <= (source_ua > sink_ua);

  function automatic logic [4:0] expected_trim(input logic [4:0] value);
    logic [4:0] best = 0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (5.0 * gain_p * value > 6.0 * gain_n * candidate + 1.5) best = candidate[4:0];
    return best;
  endfunction

  `include "bench_common.svh"

  // Every code the pDAC is driven with must be one that was written.
  logic [31:0] written = '0;
  always @(code) written[code] = 1'b1;
  always @(posedge clk) if (|pbits) expect_that(written[pbits], $sformatf("pDAC driven with unwritten code %0d", pbits));

  // CHANNEL REGISTERS
  logic [4:0] held;
  logic [3:0] step;
  logic       acal_state, checking_acal;
  assign held          = dut.channel[0].code_held;
  assign step          = dut.channel[0].step;
  assign checking_acal = dut.channel[0].state == dut.CHECKING && dut.channel[0].check_acal;
  assign acal_state    = dut.channel[0].state == dut.ACAL || dut.channel[0].state == dut.GAP || checking_acal;

  // S5 changes on falling edges only, half a clock after the rising edge that
  // started its clock, and is closed in the first four clocks of every ACAL.
  realtime last_fall = 0;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge clk) begin
    logic want;
    #1;
    want = acal_state && step < 4;
    if (s5 !== want || want)
      expect_that(s5 === want, $sformatf("S5 %b half a clock into an ACAL clock at step %0d, expected %b", s5, step, want));
  end

  // S5 opens alone: steering, eq and Mf's bias hold on its edge, are still those
  // of ACAL, and change no earlier than the next rising edge, half a clock later.
  logic p_cal_was, n_cal_was, eq_was, mf_was;
  logic s5_was = 1'bx;
  always @(negedge clk) {p_cal_was, n_cal_was, eq_was, mf_was} = {p_cal, n_cal, eq, mf_enable};
  always @(s5) begin
    if (!$isunknown(s5_was) && rst_n) begin
      expect_that(!clk && $realtime == last_fall, $sformatf("S5 changed to %b off a falling clock edge", s5));
      if (s5_was && !s5) fork
        check_opening($realtime);
      join_none
    end
    s5_was = s5;
  end

  task automatic check_opening(input realtime opened);
    #1;
    expect_that(p_cal == p_cal_was && n_cal == n_cal_was && eq == eq_was && mf_enable == mf_was,
                "steering, eq or Mf bias changed on S5's opening edge");
    expect_that(p_cal && n_cal && !eq && mf_enable, "S5 opened outside the ACAL setting");
    @(posedge clk);
    expect_that($realtime - opened == PERIOD / 2, "S5 did not open half a clock before the next rising edge");
  endtask

  // MUX AND COMPARATOR RESET
  // The mux closes only in the SAR, on the SAR's own edges, and the comparator's
  // input node is reset whenever the mux is open.
  always @(posedge clk) begin
    #1;
    if (mux || !cmp_reset || dut.channel[0].state == dut.SAR) begin
      expect_that(mux == (dut.channel[0].state == dut.SAR), $sformatf("mux %b in state %0d", mux, dut.channel[0].state));
      expect_that(cmp_reset == !mux, $sformatf("comparator reset %b with mux %b", cmp_reset, mux));
      expect_that(!s5, "mux closed with S5 closed");
    end
    if (strobe) expect_that(mux && !cmp_reset, "strobe with the mux open");
  end

  // SAR TRIALS
  // Each trial's sink code is set on a rising edge with CAL held at VMID. The
  // comparator's strobe rises and falls only on falling edges, and rises with
  // CAL free, the mux closed and the sink code unchanged since the last rising
  // edge.
  logic [4:0] nbits_was = '0;
  always @(posedge clk) begin
    #1;
    if (rst_n && dut.channel[0].state == dut.SAR && nbits != nbits_was)
      expect_that(eq, $sformatf("SAR trial %b set with eq open", nbits));
    nbits_was = nbits;
  end

  always @(posedge strobe) begin
    expect_that(!clk, "comparator strobe rose off a falling clock edge");
    expect_that(!eq && mux && nbits == nbits_was, "comparator strobed with CAL held or a trial changing");
  end

  always @(negedge strobe)
    if (dut.reset_sync_n === 1'b1) expect_that(!clk, "comparator strobe fell off a falling clock edge");

  // The anodic phase starts from a priming clock in which both DACs run into CAL
  // with eq closed, as the cathodic phase starts from GAP, and idle runs no DAC.
  logic p_elec_was, prime_was;
  always @(posedge clk) begin
    #1;
    if (p_elec && !p_elec_was && !n_elec)
      expect_that(prime_was, "anodic phase entered without a priming clock into CAL");
    if (ready)
      expect_that(pbits == 0 && nbits == 0 && !p_cal && !n_cal && !p_elec && !n_elec, "a DAC runs in idle");
    p_elec_was = p_elec;
    prime_was   = p_cal && !p_elec && pbits == held && n_cal && nbits == trim && eq && !s5
                 && !mf_enable && !mc_release;
  end

  // Anodic and cathodic clocks of each pulse.
  int anodic_clocks = 0, cathodic_clocks = 0, holding_clocks = 0;
  always @(posedge clk) begin
    #1;
    if (p_elec && !n_elec) anodic_clocks++;
    if (n_elec && !p_elec) cathodic_clocks++;
    if (p_elec && n_elec) holding_clocks++;
  end

  // ELECTRODE MONITOR STROBE
  // The checker follows the strobe on every clock, from the switches. The tasks
  // below check each case's count and timing against the edge that ends the drive
  // of ELEC.
  monitor_check check_monitor (.*);

  realtime elec_off = 0, strobe_rose = 0;
  int      strobe_count = 0;
  always @(negedge n_elec) elec_off = $realtime;
  always @(posedge monitor) begin
    strobe_rose = $realtime;
    strobe_count++;
  end

  task automatic expect_pulse_strobe(input int count_before, input string what);
    expect_that(strobe_count - count_before == 1, $sformatf("%s: %0d monitor strobes, not 1", what, strobe_count - count_before));
    expect_that(strobe_rose == elec_off + PERIOD / 2, {what, ": strobe not half a clock after the cathodic phase"});
  endtask

  task automatic expect_check_strobe(input int count_before, input string what);
    expect_that(strobe_count - count_before == 1, $sformatf("%s: %0d monitor strobes, not 1", what, strobe_count - count_before));
    expect_that(strobe_rose == elec_off - PERIOD / 2, {what, ": strobe not in the middle of CHECK's last clock"});
  endtask

  task automatic wait_ready(input int limit, input string what);
    int waited = 0;
    while (!ready && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    #100;
    expect_that(ready, {what, ": READY within limit"});
  endtask

  task automatic set_code(input logic [4:0] value, input string what);
    code = value;
    clocks(4);
    expect_that(!ready, {what, ": READY falls within 4 clocks of a new CODE"});
    wait_ready(80, what);
  endtask

  task automatic expect_calibrated(input string what);
    expect_that(pbits == 0, {what, ": pDAC off in idle"});
    expect_that(held == code, $sformatf("%s: held code %0d, CODE %0d", what, held, code));
    expect_that(trim == expected_trim(code), $sformatf("%s: trim %0d, expected %0d", what, trim, expected_trim(code)));
  endtask

  // Raises STIM now and writes CODE 1 a little later, then checks that no
  // anodic phase runs at the older code.
  task automatic code_with_stim(input real code_delay, input string what);
    stim = 1'b1;
    #(code_delay) code = 5'd1;
    repeat (40) begin
      @(posedge clk);
      #1;
      if (p_elec) expect_that(pbits == 5'd1, $sformatf("pulse with code %0d, %s", pbits, what));
    end
    @(negedge clk) stim = 1'b0;
    wait_ready(80, what);
    expect_calibrated(what);
  endtask

  // Raises STIM, writes a new CODE some clocks later, and checks that any
  // anodic phase runs at the code held when STIM rose.
  task automatic stim_ahead_of_code(input int ahead_clocks, input logic [4:0] value);
    logic [4:0] old_code = code;
    anodic_clocks = 0;
    cathodic_clocks = 0;
    @(negedge clk) stim = 1'b1;
    clocks(ahead_clocks);
    code = value;
    repeat (12) begin
      @(posedge clk);
      #1;
      if (p_elec) expect_that(pbits == old_code, $sformatf("pulse with code %0d, STIM rose with CODE %0d", pbits, old_code));
    end
    @(negedge clk) stim = 1'b0;
    clocks(4);
    wait_ready(80, $sformatf("code %0d after STIM", value));
  endtask

  task automatic pulse(input int width_clocks);
    anodic_clocks = 0;
    cathodic_clocks = 0;
    @(negedge clk) stim = 1'b1;
    clocks(width_clocks);
    @(negedge clk) stim = 1'b0;
  endtask

  int latency, strobes_before;

  initial begin
    $timeformat(-6, 3, " us", 0);

    // RESET AND FIRST CALIBRATION
    code = 5'd17;
    #(3 * PERIOD) rst_n = 1'b1;
    clocks_to_ready(latency);
    expect_that(latency == 22, $sformatf("READY %0d clocks after RST_N, not 22", latency));
    wait_ready(40, "reset");
    expect_calibrated("reset");

    // READY after a new CODE written between edges
    @(negedge clk) code = 5'd9;
    clocks_to_ready(latency);
    expect_that(latency == 20, $sformatf("READY %0d clocks after a new CODE, not 20", latency));
    expect_calibrated("code 9");

    // CODE STEPS WITH SKEWED BITS
    // 15 to 16 with bit 4 landing two thirds of a clock after the rest.
    set_code(5'd15, "code 15");
    @(negedge clk) code[3:0] = 4'b0000;
    #(PERIOD * 0.66) code[4] = 1'b1;
    clocks(3);
    expect_that(!ready, "READY falls within 3 clocks of a new CODE");
    wait_ready(60, "code 16");
    expect_calibrated("skewed 15 to 16");

    // 4 to 17 skewed across a clock edge
    set_code(5'd4, "code 4");
    @(posedge clk) #(PERIOD * 0.9) code[0] = 1'b1;
    #(PERIOD * 0.2) code[4] = 1'b1;
    #(PERIOD * 0.2) code[2] = 1'b0;
    clocks(4);
    wait_ready(60, "code 17");
    expect_calibrated("skewed 4 to 17");

    // CODE WRITTEN DURING SAR, ACAL, ANODIC AND CHECK
    code = 5'd31;
    clocks(8);
    expect_that(dut.channel[0].state == dut.SAR, "SAR running");
    code = 5'd9;
    wait_ready(80, "write during SAR");
    expect_calibrated("write during SAR");

    code = 5'd22;
    clocks(4);
    while (dut.channel[0].state != dut.ACAL) @(posedge clk);
    code = 5'd3;
    wait_ready(80, "write during ACAL");
    expect_calibrated("write during ACAL");

    fork
      pulse(20);
      begin
        clocks(10);
        code = 5'd12;
      end
    join
    clocks(4);
    wait_ready(120, "write during ANODIC");
    expect_that(anodic_clocks == cathodic_clocks, "equal phases with a write during ANODIC");
    expect_calibrated("write during ANODIC");

    strobes_before = strobe_count;
    @(negedge clk) check = 1'b1;
    clocks(12);
    code = 5'd25;
    clocks(4);
    @(negedge clk) check = 1'b0;
    clocks(4);
    wait_ready(80, "write during CHECK");
    expect_check_strobe(strobes_before, "write during CHECK");
    expect_calibrated("write during CHECK");

    // PULSES
    anodic_clocks = 0;
    cathodic_clocks = 0;
    strobes_before = strobe_count;
    pulse(30);
    wait_ready(80, "30-clock pulse");
    expect_that(anodic_clocks == 30 && cathodic_clocks == 30,
                $sformatf("30-clock pulse gave %0d anodic, %0d cathodic", anodic_clocks, cathodic_clocks));
    clocks(2);
    expect_pulse_strobe(strobes_before, "30-clock pulse");

    // One-clock and two-clock STIM
    for (int width_clocks = 1; width_clocks <= 2; width_clocks++) begin
      strobes_before = strobe_count;
      pulse(width_clocks);
      clocks(8);
      wait_ready(80, $sformatf("%0d-clock pulse", width_clocks));
      expect_that(anodic_clocks == width_clocks && cathodic_clocks == width_clocks,
                  $sformatf("%0d-clock pulse gave %0d anodic, %0d cathodic", width_clocks, anodic_clocks,
                            cathodic_clocks));
      clocks(2);
      expect_pulse_strobe(strobes_before, $sformatf("%0d-clock pulse", width_clocks));
    end

    // STIM held for 259 clocks: anodic ends at 255
    strobes_before = strobe_count;
    pulse(259);
    wait_ready(300, "259-clock STIM");
    expect_that(anodic_clocks == 255 && cathodic_clocks == 255,
                $sformatf("259-clock STIM gave %0d anodic, %0d cathodic", anodic_clocks, cathodic_clocks));
    clocks(2);
    expect_pulse_strobe(strobes_before, "259-clock STIM");

    // CHECK rising during ANODIC and CATHODIC is ignored
    anodic_clocks = 0;
    cathodic_clocks = 0;
    strobes_before = strobe_count;
    fork
      pulse(20);
      begin
        clocks(8);
        check = 1'b1;
        clocks(3);
        check = 1'b0;
        clocks(20);
        check = 1'b1;
        clocks(3);
        check = 1'b0;
      end
    join
    wait_ready(80, "CHECK during a pulse");
    expect_that(anodic_clocks == 20 && cathodic_clocks == 20,
                $sformatf("CHECK during a pulse: %0d anodic, %0d cathodic", anodic_clocks, cathodic_clocks));
    clocks(4);
    expect_that(dut.channel[0].state == dut.IDLE, "CHECK rising during a pulse was not taken later");
    expect_pulse_strobe(strobes_before, "CHECK during a pulse");

    // STIM stuck high gives one pulse only
    anodic_clocks = 0;
    cathodic_clocks = 0;
    strobes_before = strobe_count;
    @(negedge clk) stim = 1'b1;
    clocks(600);
    expect_that(anodic_clocks == 255 && cathodic_clocks == 255,
                $sformatf("stuck STIM: %0d anodic, %0d cathodic", anodic_clocks, cathodic_clocks));
    expect_pulse_strobe(strobes_before, "stuck STIM");
    @(negedge clk) stim = 1'b0;
    clocks(8);

    // CHECK enters through an ACAL
    strobes_before = strobe_count;
    @(negedge clk) check = 1'b1;
    while (!p_elec) begin
      @(posedge clk);
      #1;
      if (!p_elec && dut.channel[0].state == dut.CHECKING) expect_that(p_cal && n_cal, "CHECK calibrates before driving ELEC");
    end
    expect_that(n_elec && mc_release && !s5, "CHECK drives ELEC from both DACs on a fresh hold");
    @(negedge clk) check = 1'b0;
    clocks(8);
    expect_check_strobe(strobes_before, "CHECK");

    // CHECK falling during its ACAL drives ELEC for one clock, strobed as usual
    strobes_before = strobe_count;
    holding_clocks = 0;
    @(negedge clk) check = 1'b1;
    clocks(2);
    @(negedge clk) check = 1'b0;
    clocks(16);
    expect_that(holding_clocks == 1, $sformatf("%0d holding clocks in a CHECK shorter than its ACAL", holding_clocks));
    expect_check_strobe(strobes_before, "CHECK shorter than its ACAL");

    // CODE raised with STIM in the same clock: never the old amplitude
    set_code(5'd31, "code 31");
    @(negedge clk);
    code_with_stim(0.0, "CODE 1 and STIM together");

    // The same, with STIM sampled one clock before the new CODE's bits
    set_code(5'd31, "code 31 again");
    @(posedge clk);
    #(PERIOD - 1.0);
    code_with_stim(2.0, "CODE 1 landed one sample after STIM");

    // STIM two clocks ahead of a new CODE: a pulse, if taken, keeps the code it rose with
    stim_ahead_of_code(2, 5'd6);
    expect_calibrated("code 6 two clocks behind STIM");

    // STIM five clocks ahead of a new CODE: the pulse runs whole, the code waits
    stim_ahead_of_code(5, 5'd11);
    expect_that(anodic_clocks > 0 && anodic_clocks == cathodic_clocks, "the pulse ahead of the new CODE ran whole");
    expect_calibrated("code queued behind a pulse");

    // RESET during ANODIC ends the pulse, with no strobe after it
    set_code(5'd20, "code 20");
    strobes_before = strobe_count;
    @(negedge clk) stim = 1'b1;
    clocks(10);
    expect_that(p_elec, "ANODIC running before the reset");
    rst_n = 1'b0;
    #10;
    expect_that(!p_elec && !n_elec && pbits == 0 && nbits == 0, "reset during ANODIC switches the DACs off");
    @(negedge clk) stim = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    clocks(4);
    wait_ready(80, "after reset");
    expect_calibrated("after reset");
    expect_that(strobe_count == strobes_before, "monitor strobed after a pulse ended by reset");

    checks += check_monitor.checks;
    failures += check_monitor.failures;
    $display("seq_tb: %0d checks, %0d failures", checks, failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "seq_tb failed");
    $finish;
  end

  initial begin
    #(5000.0 * PERIOD);
    $fatal(1, "seq_tb: time limit");
  end

endmodule
