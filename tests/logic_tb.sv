// Self-checking testbench of the channel model with the real sequencer inside.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD     = 5000.0;
  localparam real LIMIT_A    = 150e-9;  // residual limit
  localparam int  REPEAT_ADD = 7;       // clocks a pulse adds to its two phases

  logic       clk = 1'b0, rst_n, stim, check;
  logic [4:0] code;
  logic       ready;
  logic [4:0] trim;
  real        i_elec, q_elec;

  lilstimtrim_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "bench_common.svh"

  // RESET WITH UNKNOWN INPUTS
  // Every input is X before and during reset; any X or Z on an output after the
  // release is counted, clock by clock.
  int reset_unknowns = 0;
  logic reset_test = 1'b1;

  function automatic int count_x(input logic [31:0] bits);
    int count = 0;
    for (int i = 0; i < 32; i++) if ($isunknown(bits[i])) count++;
    return count;
  endfunction

  // MODE TABLE
  // The switch settings that each state must show, checked on every clock.
  logic [4:0] held;
  assign held = dut.u_seq.channel[0].code_held;

  always @(posedge clk) begin
    #1;
    if (!reset_test && rst_n === 1'b1 && dut.u_seq.reset_sync_n) check_mode();
  end

  logic s5_wanted = 1'b0;

  task automatic check_mode();
    string mode;
    logic want_p_elec, want_p_cal, want_n_elec, want_n_cal, want_offset, want_s5;
    logic want_release, want_mf, want_eq, want_mux;
    logic [4:0] want_pbits, want_nbits;
    logic [3:0] step;
    step = dut.u_seq.channel[0].step;
    {want_p_elec, want_p_cal, want_n_elec, want_n_cal, want_offset, want_s5} = '0;
    {want_release, want_mf, want_mux} = '0;
    want_eq    = 1'b1;
    want_pbits = '0;
    want_nbits = '0;
    case (dut.u_seq.channel[0].state)
      dut.u_seq.IDLE: mode = "IDLE";
      dut.u_seq.SAR: begin
        mode = "SAR";
        {want_p_cal, want_n_cal, want_offset, want_mf, want_mux} = '1;
        want_pbits = held;
        want_nbits = dut.u_seq.trial;
        want_eq    = !dut.u_seq.sar_step[0];
      end
      dut.u_seq.ACAL, dut.u_seq.GAP: begin
        mode = dut.u_seq.channel[0].state == dut.u_seq.ACAL ? "ACAL" : "GAP";
        {want_p_cal, want_n_cal, want_release, want_mf} = '1;
        want_pbits = held;
        want_nbits = trim;
        want_eq    = 1'b0;
        want_s5    = step < 4;
      end
      dut.u_seq.PRIME: begin
        mode = "PRIME";
        {want_p_cal, want_n_cal} = '1;
        want_pbits = held;
        want_nbits = trim;
      end
      dut.u_seq.ANODIC: begin
        mode = "ANODIC";
        want_p_elec = 1'b1;
        want_pbits  = held;
      end
      dut.u_seq.CATHODIC: begin
        mode = "CATHODIC";
        {want_n_elec, want_release} = '1;
        want_nbits = trim;
      end
      dut.u_seq.CHECKING: begin
        mode = "CHECK";
        want_pbits   = held;
        want_nbits   = trim;
        want_release = 1'b1;
        if (dut.u_seq.channel[0].check_acal) begin
          {want_p_cal, want_n_cal, want_mf} = '1;
          want_eq = 1'b0;
          want_s5 = step < 4;
        end else begin
          {want_p_elec, want_n_elec} = '1;
        end
      end
      default: mode = "unknown state";
    endcase
    expect_that({dut.u_seq.pbits, dut.u_seq.nbits} == {want_pbits, want_nbits},
                $sformatf("%s: DAC bits %0d and %0d, expected %0d and %0d", mode, dut.u_seq.pbits,
                          dut.u_seq.nbits, want_pbits, want_nbits));
    expect_that({dut.u_seq.p_elec, dut.u_seq.p_cal, dut.u_seq.n_elec, dut.u_seq.n_cal}
                == {want_p_elec, want_p_cal, want_n_elec, want_n_cal},
                $sformatf("%s: steering", mode));
    expect_that({dut.u_seq.offset, dut.u_seq.mc_release, dut.u_seq.mf_enable, dut.u_seq.eq}
                == {want_offset, want_release, want_mf, want_eq},
                $sformatf("%s: offset, Mc release, Mf enable or eq", mode));
    expect_that({dut.u_seq.mux, dut.u_seq.cmp_reset} == {want_mux, !want_mux},
                $sformatf("%s: mux or comparator reset", mode));
    expect_that(ready == (mode == "IDLE" && !dut.u_seq.channel[0].code_pending), $sformatf("%s: READY %b", mode, ready));
    s5_wanted = want_s5;
  endtask

  // S5 takes the clock's setting half a clock after its rising edge.
  always @(negedge clk) begin
    #1;
    if (!reset_test && rst_n === 1'b1 && dut.u_seq.reset_sync_n)
      expect_that(dut.u_seq.s5 == s5_wanted, $sformatf("S5 %b half a clock after the edge, expected %b",
                                                       dut.u_seq.s5, s5_wanted));
  end

  // PULSE RECORD
  // Clocks of each phase and the charge that a whole pulse leaves, from the
  // model's integral of the electrode current.
  int   anodic_clocks, cathodic_clocks, pulses = 0;
  real  pulse_start_charge, pulse_net_charge;
  logic in_pulse = 1'b0;

  always @(posedge clk) begin
    #1;
    if (!reset_test) begin
      if (dut.u_seq.channel[0].state == dut.u_seq.PRIME && !in_pulse) begin
        in_pulse           = 1'b1;
        anodic_clocks      = 0;
        cathodic_clocks    = 0;
        pulse_start_charge = q_elec;
      end
      if (dut.u_seq.p_elec && !dut.u_seq.n_elec) anodic_clocks++;
      if (dut.u_seq.n_elec && !dut.u_seq.p_elec) cathodic_clocks++;
    end
  end

  // The pulse's charge is read one clock after the channel is idle again, so
  // that the last cathodic edge has passed.
  task automatic end_of_pulse(input int width_clocks, input string what);
    real period_s;
    int  waited = 0;
    while (!in_pulse && waited++ < 20) @(posedge clk);
    expect_that(in_pulse, {what, ": the pulse started"});
    while (dut.u_seq.channel[0].state != dut.u_seq.IDLE) @(posedge clk);
    @(posedge clk);
    #1;
    pulses++;
    in_pulse         = 1'b0;
    pulse_net_charge = q_elec - pulse_start_charge;
    period_s         = (2 * width_clocks + REPEAT_ADD) * PERIOD * 1e-9;
    expect_that(anodic_clocks == width_clocks && cathodic_clocks == width_clocks,
                $sformatf("%s: %0d anodic and %0d cathodic clocks, expected %0d", what, anodic_clocks,
                          cathodic_clocks, width_clocks));
    expect_that($abs(pulse_net_charge) / period_s <= LIMIT_A,
                $sformatf("%s: net charge %.3f pC over %.1f us", what, pulse_net_charge * 1e12,
                          period_s * 1e6));
  endtask

  // SEQUENCES
  task automatic wait_ready(input string what);
    int waited = 0;
    while (!ready && waited < 400) begin
      @(posedge clk);
      waited++;
    end
    #100;
    expect_that(ready, {what, ": READY"});
  endtask

  // The SAR keeps a bit while the source into CAL exceeds the sink with its
  // offset unit, so the trim is the largest such sink code.
  function automatic logic [4:0] expected_trim(input logic [4:0] value);
    logic [4:0] best = '0;
    real source;
    source = dut.u_channel.pdac_cal_at(value, 0.5 * dut.u_channel.vdd);
    for (int candidate = 0; candidate < 32; candidate++)
      if (source > dut.u_channel.ndac_cal_offset[candidate]) best = candidate[4:0];
    return best;
  endfunction

  // At READY the pDAC code, the held code and CODE agree.
  task automatic expect_calibrated(input string what);
    expect_that(held == code, $sformatf("%s: held code %0d, CODE %0d", what, held, code));
    expect_that(trim == expected_trim(code), $sformatf("%s: trim %0d, expected %0d", what, trim,
                                                       expected_trim(code)));
  endtask

  task automatic set_code(input logic [4:0] value, input string what);
    @(negedge clk) code = value;
    clocks(4);
    expect_that(!ready, {what, ": READY falls within 4 clocks of a new CODE"});
    wait_ready(what);
    expect_calibrated(what);
  endtask

  task automatic pulse(input int width_clocks, input string what);
    @(negedge clk) stim = 1'b1;
    clocks(width_clocks);
    @(negedge clk) stim = 1'b0;
    end_of_pulse(width_clocks > 255 ? 255 : width_clocks, what);
  endtask

  // CHECK runs an ACAL first, so its residual is read on a fresh hold.
  realtime s5_opened = 0;
  always @(negedge dut.u_seq.s5) s5_opened = $realtime;

  task automatic check_residual(input string what);
    realtime opened = 0;
    logic    saw_acal = 1'b0;
    int waited = 0;
    @(negedge clk) check = 1'b1;
    while (!dut.u_seq.p_elec && waited++ < 20) begin
      @(posedge clk);
      #1;
      if (dut.u_seq.s5) saw_acal = 1'b1;
      else if (saw_acal && opened == 0) opened = s5_opened;
    end
    expect_that(saw_acal && dut.u_seq.p_elec, {what, ": CHECK began with an ACAL and then drove ELEC"});
    #(200e3 - ($realtime - opened));
    expect_that($abs(i_elec) <= LIMIT_A, $sformatf("%s: residual %.2f nA 200 us after S5 opened", what,
                                                    i_elec * 1e9));
    @(negedge clk) check = 1'b0;
    clocks(4);
  endtask

  int latency;

  initial begin
    $timeformat(-6, 3, " us", 0);
    dut.u_channel.load_params("tests/cases/model_ideal.txt");

    // RESET WITH UNKNOWN INPUTS
    {rst_n, stim, check, code} = 'x;
    #(2 * PERIOD) rst_n = 1'b0;
    #(3 * PERIOD);
    {stim, check} = '0;
    code = 5'd17;
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #1;
      reset_unknowns += count_x({ready, trim, dut.u_seq.pbits, dut.u_seq.p_elec, dut.u_seq.p_cal,
                                 dut.u_seq.nbits, dut.u_seq.n_elec, dut.u_seq.n_cal, dut.u_seq.offset,
                                 dut.u_seq.s5, dut.u_seq.mc_release, dut.u_seq.mf_enable, dut.u_seq.eq,
                                 dut.u_seq.mux, dut.u_seq.strobe, dut.u_seq.cmp_reset});
    end
    reset_test = 1'b0;

    // READY TIMING
    rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    clocks_to_ready(latency);
    expect_that(latency == 22, $sformatf("READY %0d clocks after RST_N, not 22", latency));
    expect_calibrated("reset");

    @(negedge clk) code = 5'd9;
    clocks_to_ready(latency);
    expect_that(latency == 20, $sformatf("READY %0d clocks after a new CODE, not 20", latency));
    expect_calibrated("code 9");

    // EVERY CODE: CALIBRATION, CHECK AND A PULSE
    for (int value = 1; value < 32; value++) begin
      set_code(value[4:0], $sformatf("code %0d", value));
      check_residual($sformatf("code %0d", value));
      pulse(20, $sformatf("code %0d, 20-clock pulse", value));
    end

    // R2: SKEWED CODE BITS
    set_code(5'd15, "code 15");
    @(negedge clk) code[3:0] = 4'b0000;
    #(PERIOD * 0.66) code[4] = 1'b1;
    clocks(4);
    wait_ready("code 16, skewed");
    expect_calibrated("skewed 15 to 16");

    set_code(5'd4, "code 4");
    @(posedge clk) #(PERIOD * 0.9) code[0] = 1'b1;
    #(PERIOD * 0.2) code[4] = 1'b1;
    #(PERIOD * 0.2) code[2] = 1'b0;
    clocks(4);
    wait_ready("code 17, skewed");
    expect_calibrated("skewed 4 to 17");

    // R2: WRITES DURING SAR, ACAL, ANODIC AND CHECK
    code = 5'd31;
    clocks(8);
    expect_that(dut.u_seq.channel[0].state == dut.u_seq.SAR, "SAR running");
    code = 5'd9;
    wait_ready("write during SAR");
    expect_calibrated("write during SAR");

    code = 5'd22;
    while (dut.u_seq.channel[0].state != dut.u_seq.ACAL) @(posedge clk);
    code = 5'd3;
    wait_ready("write during ACAL");
    expect_calibrated("write during ACAL");

    fork
      pulse(20, "write during ANODIC");
      begin
        clocks(12);
        code = 5'd12;
      end
    join
    wait_ready("write during ANODIC");
    expect_calibrated("write during ANODIC");

    fork
      check_residual("write during CHECK");
      begin
        clocks(8);
        code = 5'd25;
      end
    join
    wait_ready("write during CHECK");
    expect_calibrated("write during CHECK");

    // R4: LONG, STUCK AND INTERRUPTED STIM
    pulse(1, "1-clock pulse");
    pulse(255, "255-clock pulse");
    pulse(259, "259-clock STIM");

    @(negedge clk) stim = 1'b1;
    end_of_pulse(255, "stuck STIM");
    clocks(300);
    expect_that(dut.u_seq.channel[0].state == dut.u_seq.IDLE, "stuck STIM gives one pulse only");
    @(negedge clk) stim = 1'b0;
    clocks(4);

    fork
      pulse(20, "CHECK during ANODIC and CATHODIC");
      begin
        clocks(10);
        check = 1'b1;
        clocks(3);
        check = 1'b0;
        clocks(24);
        check = 1'b1;
        clocks(3);
        check = 1'b0;
      end
    join
    clocks(6);
    expect_that(dut.u_seq.channel[0].state == dut.u_seq.IDLE, "CHECK rising during a pulse is not taken later");

    @(negedge clk) stim = 1'b1;
    clocks(12);
    expect_that(dut.u_seq.p_elec, "ANODIC running before the reset");
    rst_n = 1'b0;
    #200;
    expect_that(!dut.u_seq.p_elec && !dut.u_seq.n_elec && $abs(i_elec) == 0.0,
                "reset during ANODIC ends the pulse with no current");
    in_pulse = 1'b0;
    @(negedge clk) stim = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    wait_ready("after reset");
    expect_calibrated("after reset");

    // R6: CHECK LONG AFTER READY
    clocks(1000);
    check_residual("CHECK 5 ms after READY");

    $display("logic_tb: %0d checks, %0d pulses", checks, pulses);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #(40000.0 * PERIOD);
    $fatal(1, "logic_tb: time limit");
  end

endmodule
