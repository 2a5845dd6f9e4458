// Self-checking testbench of four channel models around the shared sequencer.
`timescale 1ns / 1ps

module logic4_tb;

  localparam int  CHANNELS    = 4;
  localparam real PERIOD      = 5000.0;
  localparam real LIMIT_A     = 150e-9;   // residual limit
  localparam int  REPEAT_ADD  = 7;        // clocks a pulse adds to its two phases
  localparam int  SAR_CLOCKS  = 11;
  localparam real WINDOW_V    = 37.5e-3;  // monitor window, VMID plus and minus VW
  localparam real MATCH_C     = 1e-15;    // charge a pulse may differ from its channel alone
  localparam real MATCH_A     = 1e-12;    // residual it may differ by
  localparam real LEAK_A      = 20e-6;    // a leaking lead on ELEC
  localparam real CAL_FAULT_A = 12e-6;    // a failed calibration on CAL
  localparam string PARAMS    = "tests/cases/model_ideal.txt";

  logic                  clk = 1'b0, rst_n;
  logic [5*CHANNELS-1:0] code;
  logic [CHANNELS-1:0]   stim, check;
  logic                  cmp;
  logic [CHANNELS-1:0]   ready, p_elec, p_cal, n_elec, n_cal, offset, s5, mc_release, mf_enable, eq, mux;
  logic [5*CHANNELS-1:0] trim, pbits, nbits;
  logic                  strobe, cmp_reset;
  logic [CHANNELS-1:0]   above, below, monitor, ehi, elo;

  seq #(.CHANNELS(CHANNELS)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "bench_common.svh"

  // BENCH STATE
  // Charge and residual are compared with the channel alone while alone_valid is
  // set, and cleared while a bench current on CAL has moved the channel's trim.
  logic                reset_test = 1'b1;
  logic                monitor_unknown = 1'b0;
  logic [CHANNELS-1:0] alone_valid = '1;
  int                  width_wanted [CHANNELS];
  int                  pulses [CHANNELS];
  int                  readings [CHANNELS];
  int                  strobes [CHANNELS];
  int                  visits [CHANNELS][8];
  logic [2:0]          state_now [CHANNELS];
  int                  flag_rises = 0;        // every rise of EHI or ELO, between looks too

  initial
    for (int k = 0; k < CHANNELS; k++) begin
      {width_wanted[k], pulses[k], readings[k], strobes[k]} = '0;
      for (int s = 0; s < 8; s++) visits[k][s] = 0;
    end

  function automatic logic running();
    return !reset_test && rst_n === 1'b1 && dut.reset_sync_n === 1'b1;
  endfunction

  // SHARED COMPARATOR
  // Each channel model latches its own CAL on the strobe; the comparator gives
  // the decision of the channel whose mux is closed, and reads VMID (low) when
  // none is.
  logic [CHANNELS-1:0] decision;
  assign cmp = |(mux & decision);

  // CHANNELS
  for (genvar k = 0; k < CHANNELS; k++) begin : channel
    real  cal_current = 0.0, leak_current = 0.0;
    real  i_elec, q_elec, v_elec;
    real  alone_i, alone_q;
    logic alone_ready;
    logic [4:0] alone_trim;

    initial begin
      u_channel.load_params(PARAMS);
      alone.u_channel.load_params(PARAMS);
    end

    channel_model u_channel (
        .clk        (clk),
        .rst_n      (rst_n),
        .pbits      (pbits[5*k+:5]),
        .p_elec     (p_elec[k]),
        .nbits      (nbits[5*k+:5]),
        .n_elec     (n_elec[k]),
        .offset     (offset[k]),
        .s5         (s5[k]),
        .mc_release (mc_release[k]),
        .strobe     (strobe),
        .cal_inject (cal_current),
        .elec_inject(leak_current),
        .cmp        (decision[k]),
        .i_elec     (i_elec),
        .q_elec     (q_elec),
        .v_elec     (v_elec)
    );

    // The same CODE, STIM and CHECK on a single channel with no neighbours.
    lilstimtrim_model alone (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code[5*k+:5]),
        .stim  (stim[k]),
        .check (check[k]),
        .ready (alone_ready),
        .trim  (alone_trim),
        .i_elec(alone_i),
        .q_elec(alone_q)
    );

    // ELECTRODE MONITOR
    // Decides on the strobe's rising edge and holds while it is high; its
    // outputs mean nothing while the strobe is low.
    always @(posedge monitor[k] or negedge monitor[k] or monitor_unknown)
      if (monitor_unknown || monitor[k] !== 1'b1) {above[k], below[k]} = 2'bxx;
      else begin
        {above[k], below[k]} = {v_elec > WINDOW_V, v_elec < -WINDOW_V};
        strobes[k]++;
      end

    always @(posedge ehi[k] or posedge elo[k]) if (running()) flag_rises++;

    // MODE TABLE
    // The switch settings that each state must show, checked on every clock.
    logic [4:0] held, trimmed;
    assign held    = dut.channel[k].code_held;
    assign trimmed = trim[5*k+:5];

    logic s5_wanted = 1'b0;

    always @(posedge clk) begin
      #1;
      if (running()) begin
        check_mode();
        state_now[k] = dut.channel[k].state;
        visits[k][dut.channel[k].state]++;
      end
    end

    task automatic check_mode();
      string mode;
      logic want_p_elec, want_p_cal, want_n_elec, want_n_cal, want_offset, want_s5;
      logic want_release, want_mf, want_eq, want_mux;
      logic [4:0] want_pbits, want_nbits;
      logic [3:0] step;
      step = dut.channel[k].step;
      {want_p_elec, want_p_cal, want_n_elec, want_n_cal, want_offset, want_s5} = '0;
      {want_release, want_mf, want_mux} = '0;
      want_eq    = 1'b1;
      want_pbits = '0;
      want_nbits = '0;
      case (dut.channel[k].state)
        dut.IDLE: mode = "IDLE";
        dut.SAR: begin
          mode = "SAR";
          {want_p_cal, want_n_cal, want_offset, want_mf, want_mux} = '1;
          want_pbits = held;
          want_nbits = dut.trial;
          want_eq    = !dut.sar_step[0];
        end
        dut.ACAL, dut.GAP: begin
          mode = dut.channel[k].state == dut.ACAL ? "ACAL" : "GAP";
          {want_p_cal, want_n_cal, want_release, want_mf} = '1;
          want_pbits = held;
          want_nbits = trimmed;
          want_eq    = 1'b0;
          want_s5    = step < 4;
        end
        dut.PRIME: begin
          mode = "PRIME";
          {want_p_cal, want_n_cal} = '1;
          want_pbits = held;
          want_nbits = trimmed;
        end
        dut.ANODIC: begin
          mode = "ANODIC";
          want_p_elec = 1'b1;
          want_pbits  = held;
        end
        dut.CATHODIC: begin
          mode = "CATHODIC";
          {want_n_elec, want_release} = '1;
          want_nbits = trimmed;
        end
        dut.CHECKING: begin
          mode = "CHECK";
          want_pbits   = held;
          want_nbits   = trimmed;
          want_release = 1'b1;
          if (dut.channel[k].check_acal) begin
            {want_p_cal, want_n_cal, want_mf} = '1;
            want_eq = 1'b0;
            want_s5 = step < 4;
          end else begin
            {want_p_elec, want_n_elec} = '1;
          end
        end
        default: mode = "unknown state";
      endcase
      expect_that({pbits[5*k+:5], nbits[5*k+:5]} == {want_pbits, want_nbits},
                  $sformatf("channel %0d %s: DAC bits %0d and %0d, expected %0d and %0d", k, mode,
                            pbits[5*k+:5], nbits[5*k+:5], want_pbits, want_nbits));
      expect_that({p_elec[k], p_cal[k], n_elec[k], n_cal[k]} == {want_p_elec, want_p_cal, want_n_elec, want_n_cal},
                  $sformatf("channel %0d %s: steering", k, mode));
      expect_that({offset[k], mc_release[k], mf_enable[k], eq[k]} == {want_offset, want_release, want_mf, want_eq},
                  $sformatf("channel %0d %s: offset, Mc release, Mf enable or eq", k, mode));
      expect_that(mux[k] == want_mux, $sformatf("channel %0d %s: mux %b", k, mode, mux[k]));
      expect_that(ready[k] == (mode == "IDLE" && !dut.channel[k].code_pending),
                  $sformatf("channel %0d %s: READY %b", k, mode, ready[k]));
      s5_wanted = want_s5;
    endtask

    // S5 takes the clock's setting half a clock after its rising edge.
    always @(negedge clk) begin
      #1;
      if (running())
        expect_that(s5[k] == s5_wanted, $sformatf("channel %0d: S5 %b half a clock after the edge, expected %b",
                                                  k, s5[k], s5_wanted));
    end

    // CALIBRATION
    // The SAR keeps a bit while the source into CAL, with any bench current,
    // exceeds the sink with its offset unit, so the trim is the largest such
    // sink code. It is checked each time READY rises.
    function automatic logic [4:0] expected_trim(input logic [4:0] value);
      logic [4:0] best = '0;
      real source;
      source = u_channel.pdac_cal_at(value, 0.5 * u_channel.vdd) + cal_current;
      for (int candidate = 0; candidate < 32; candidate++)
        if (source > u_channel.ndac_cal_offset[candidate]) best = candidate[4:0];
      return best;
    endfunction

    always @(posedge ready[k]) begin
      #1;
      if (running()) begin
        expect_that(held == code[5*k+:5], $sformatf("channel %0d READY: held code %0d, CODE %0d", k, held,
                                                    code[5*k+:5]));
        expect_that(trimmed == expected_trim(held), $sformatf("channel %0d READY: trim %0d, expected %0d", k,
                                                              trimmed, expected_trim(held)));
      end
    end

    // PULSE RECORD
    // Each pulse against the same pulse on the channel alone: the same first
    // edge, the same phase widths and the same net charge. The charge is read one
    // clock after the channel is idle again, so that the last cathodic edge and
    // the monitor's reading have passed. At the shortest period that clock is
    // the next pulse's PRIME, which drives CAL and not ELEC.
    int   anodic_clocks, cathodic_clocks, alone_anodic, alone_cathodic, idle_clocks, strobes_before;
    real  start_charge, alone_start_charge;
    logic in_pulse = 1'b0;

    always @(posedge clk) begin
      #1;
      if (!running()) in_pulse = 1'b0;
      else begin
        if (in_pulse && idle_clocks > 0) end_of_pulse();
        if (dut.channel[k].state == dut.PRIME && !in_pulse) begin
          in_pulse = 1'b1;
          {anodic_clocks, cathodic_clocks, alone_anodic, alone_cathodic, idle_clocks} = '0;
          strobes_before     = strobes[k];
          start_charge       = q_elec;
          alone_start_charge = alone_q;
          if (alone_valid[k])
            expect_that(alone.u_seq.channel[0].state == alone.u_seq.PRIME,
                        $sformatf("channel %0d: pulse starts on the edge it starts alone", k));
        end
        if (in_pulse) begin
          if (p_elec[k] && !n_elec[k]) anodic_clocks++;
          if (n_elec[k] && !p_elec[k]) cathodic_clocks++;
          if (alone.u_seq.p_elec && !alone.u_seq.n_elec) alone_anodic++;
          if (alone.u_seq.n_elec && !alone.u_seq.p_elec) alone_cathodic++;
          if (dut.channel[k].state == dut.IDLE) idle_clocks++;
        end
      end
    end

    task automatic end_of_pulse();
      real net, alone_net, period_s;
      int  width;
      in_pulse  = 1'b0;
      pulses[k]++;
      width     = width_wanted[k] > 255 ? 255 : width_wanted[k];
      net       = q_elec - start_charge;
      alone_net = alone_q - alone_start_charge;
      period_s  = (2 * width + REPEAT_ADD) * PERIOD * 1e-9;
      expect_that(anodic_clocks == width && cathodic_clocks == width,
                  $sformatf("channel %0d: %0d anodic and %0d cathodic clocks, expected %0d", k, anodic_clocks,
                            cathodic_clocks, width));
      expect_that(strobes[k] - strobes_before == 1,
                  $sformatf("channel %0d: %0d monitor strobes after a pulse", k, strobes[k] - strobes_before));
      if (alone_valid[k]) begin
        expect_that(alone_anodic == anodic_clocks && alone_cathodic == cathodic_clocks,
                    $sformatf("channel %0d: phases of %0d and %0d clocks, alone %0d and %0d", k, anodic_clocks,
                              cathodic_clocks, alone_anodic, alone_cathodic));
        expect_that($abs(net - alone_net) <= MATCH_C,
                    $sformatf("channel %0d: net charge %.6f pC, alone %.6f pC", k, net * 1e12, alone_net * 1e12));
        expect_that($abs(net) / period_s <= LIMIT_A,
                    $sformatf("channel %0d: net charge %.3f pC over %.1f us", k, net * 1e12, period_s * 1e6));
      end
    endtask

    // CHECK READING
    // The residual 200 us after S5 opens in the ACAL that CHECK starts with,
    // against the limit and the channel alone.
    always @(negedge s5[k])
      if (running() && dut.channel[k].state == dut.CHECKING) begin
        #(200e3);
        if (running() && dut.channel[k].state == dut.CHECKING) begin
          readings[k]++;
          if (alone_valid[k]) begin
            expect_that($abs(i_elec) <= LIMIT_A,
                        $sformatf("channel %0d: residual %.2f nA 200 us after S5 opened", k, i_elec * 1e9));
            expect_that($abs(i_elec - alone_i) <= MATCH_A,
                        $sformatf("channel %0d: residual %.4f nA, alone %.4f nA", k, i_elec * 1e9, alone_i * 1e9));
          end
        end
      end
  end

  // ARBITRATION
  // On every edge that starts a SAR, the channel served must be the first one
  // asking after the channel last served, and no channel may wait for more than
  // three SARs.
  logic [CHANNELS-1:0] asking = '0, asked = '0, in_sar = '0;
  int                  last_served = CHANNELS - 1;
  int                  sars_waited [CHANNELS];
  int                  clocks_waited [CHANNELS];
  int                  served_order [$];
  int                  sars = 0;

  always @(negedge clk) asking = dut.request;

  always @(posedge clk) begin
    logic [CHANNELS-1:0] now_sar, started;
    int expected;
    #2;
    if (!running()) begin
      {asked, in_sar} = '0;
      last_served = CHANNELS - 1;
    end else begin
      for (int k = 0; k < CHANNELS; k++) now_sar[k] = state_now[k] == dut.SAR;
      started = now_sar & ~in_sar;
      expect_that($onehot0(started), $sformatf("SARs %b started on one edge", started));
      for (int k = 0; k < CHANNELS; k++) begin
        if (asking[k] && !asked[k]) {sars_waited[k], clocks_waited[k]} = '0;
        if (asked[k] || asking[k]) clocks_waited[k]++;
      end
      if (started != '0) begin
        expected = -1;
        for (int offset = 1; offset <= CHANNELS && expected < 0; offset++)
          if (asking[(last_served + offset) % CHANNELS]) expected = (last_served + offset) % CHANNELS;
        for (int k = 0; k < CHANNELS; k++)
          if (started[k]) begin
            expect_that(k == expected, $sformatf("SAR given to channel %0d, in turn %0d", k, expected));
            expect_that(sars_waited[k] <= 3 && clocks_waited[k] <= 3 * SAR_CLOCKS + 1,
                        $sformatf("channel %0d waited %0d SARs, %0d clocks", k, sars_waited[k], clocks_waited[k]));
            last_served = k;
            served_order.push_back(k);
            sars++;
          end
        for (int k = 0; k < CHANNELS; k++) if (asking[k] && !started[k]) sars_waited[k]++;
      end
      asked  = asking & ~started;
      in_sar = now_sar;
    end
  end

  // The comparator's input node: at most one mux closed, and only with the
  // node's reset open; the strobe only with a mux closed.
  always @(posedge clk) begin
    #1;
    if (running()) begin
      expect_that($onehot0(mux), $sformatf("muxes %b closed together", mux));
      expect_that(cmp_reset == (mux == '0), $sformatf("comparator reset %b with muxes %b", cmp_reset, mux));
      if (strobe) expect_that(mux != '0, "strobe with no mux closed");
    end
  end

  // SEQUENCES
  task automatic wait_all_ready(input string what);
    int waited = 0;
    while (ready != '1 && waited < 400) begin
      @(posedge clk);
      waited++;
    end
    clocks(2);
    expect_that(ready == '1, $sformatf("%s: READY %b", what, ready));
  endtask

  // Codes written on one falling edge on every channel in write; READY of the
  // channel served j-th rises 20 + 11 j clocks later.
  task automatic set_codes(input logic [5*CHANNELS-1:0] value, input logic [CHANNELS-1:0] write,
                           input string what);
    int ready_clock [CHANNELS];
    int first, position, count;
    logic [CHANNELS-1:0] seen_low;
    first = last_served;
    @(negedge clk);
    for (int k = 0; k < CHANNELS; k++) if (write[k]) code[5*k+:5] = value[5*k+:5];
    seen_low = '0;
    for (int k = 0; k < CHANNELS; k++) ready_clock[k] = 0;
    count = 0;
    while (count < 120) begin
      @(posedge clk);
      count++;
      #3;
      for (int k = 0; k < CHANNELS; k++) begin
        if (!ready[k]) seen_low[k] = 1'b1;
        else if (seen_low[k] && ready_clock[k] == 0) ready_clock[k] = count;
      end
      if ((seen_low & write) == write && ready == '1) break;
    end
    position = 0;
    for (int offset = 1; offset <= CHANNELS; offset++) begin
      int k;
      k = (first + offset) % CHANNELS;
      if (write[k]) begin
        expect_that(ready_clock[k] == 20 + SAR_CLOCKS * position,
                    $sformatf("%s: channel %0d at place %0d in turn, READY %0d clocks after CODE, not %0d", what,
                              k, position, ready_clock[k], 20 + SAR_CLOCKS * position));
        position++;
      end
    end
  endtask

  task automatic pulse_on(input int k, input int width_clocks);
    width_wanted[k] = width_clocks;
    @(negedge clk) stim[k] = 1'b1;
    clocks(width_clocks);
    @(negedge clk) stim[k] = 1'b0;
  endtask

  // Each CHECK gives one residual reading and one monitor strobe.
  task automatic check_on(input int k, input int length_clocks);
    int readings_before, strobes_before;
    readings_before = readings[k];
    strobes_before  = strobes[k];
    @(negedge clk) check[k] = 1'b1;
    clocks(length_clocks);
    @(negedge clk) check[k] = 1'b0;
    clocks(6);
    expect_that(readings[k] == readings_before + 1 && strobes[k] == strobes_before + 1,
                $sformatf("channel %0d: %0d readings and %0d strobes in a CHECK", k, readings[k] - readings_before,
                          strobes[k] - strobes_before));
  endtask

  // STIM rises on every channel in which at once, every period_clocks clocks.
  task automatic pulse_train(input logic [CHANNELS-1:0] which, input int width_clocks, input int period_clocks,
                             input int count);
    for (int k = 0; k < CHANNELS; k++) if (which[k]) width_wanted[k] = width_clocks;
    repeat (count) begin
      @(negedge clk) stim = stim | which;
      repeat (width_clocks) @(negedge clk);
      stim = stim & ~which;
      repeat (period_clocks - width_clocks - 1) @(negedge clk);
    end
  endtask

  task automatic expect_flags(input logic [CHANNELS-1:0] high, input logic [CHANNELS-1:0] low,
                              input string what);
    expect_that(ehi === high && elo === low,
                $sformatf("%s: EHI %b, ELO %b, expected %b and %b", what, ehi, elo, high, low));
  endtask

  // RESET WITH UNKNOWN INPUTS
  // Every input is X before and during reset, the monitor's decisions too; any
  // X or Z on an output after the release is counted, clock by clock.
  int reset_unknowns = 0;

  function automatic int count_x(input logic [255:0] bits);
    int count = 0;
    for (int i = 0; i < 256; i++) if ($isunknown(bits[i])) count++;
    return count;
  endfunction

  int reading_count, pulse_count, rises_before;
  logic [5*CHANNELS-1:0] codes;

  initial begin
    $timeformat(-6, 3, " us", 0);
    // RESET WITH UNKNOWN INPUTS
    {rst_n, stim, check, code} = 'x;
    monitor_unknown = 1'b1;
    #(2 * PERIOD) rst_n = 1'b0;
    #(3 * PERIOD);
    {stim, check} = '0;
    code = {5'd9, 5'd31, 5'd17, 5'd4};
    monitor_unknown = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (80) begin
      @(posedge clk);
      #1;
      reset_unknowns += count_x({ready, trim, pbits, p_elec, p_cal, nbits, n_elec, n_cal, offset, s5, mc_release,
                                 mf_enable, eq, mux, strobe, cmp_reset, monitor, ehi, elo});
      @(negedge clk);
      #1;
      reset_unknowns += count_x({s5, monitor});
    end
    reset_test = 1'b0;

    // READY AFTER RESET
    // Channels 0 to 3 are served in turn, READY[k] 22 + 11 k clocks after RST_N.
    rst_n = 1'b0;
    #(3 * PERIOD);
    begin
      int ready_clock [CHANNELS];
      int count;
      @(negedge clk) rst_n = 1'b1;
      for (int k = 0; k < CHANNELS; k++) ready_clock[k] = 0;
      count = 0;
      while (count < 120 && ready != '1) begin
        @(posedge clk);
        count++;
        #3;
        for (int k = 0; k < CHANNELS; k++) if (ready[k] && ready_clock[k] == 0) ready_clock[k] = count;
      end
      for (int k = 0; k < CHANNELS; k++)
        expect_that(ready_clock[k] == 22 + SAR_CLOCKS * k,
                    $sformatf("READY[%0d] %0d clocks after RST_N, not %0d", k, ready_clock[k], 22 + SAR_CLOCKS * k));
    end
    expect_that(served_order.size() == 4 && served_order[0] == 0 && served_order[3] == 3,
                "after reset the channels are served from 0 to 3");
    expect_flags('0, '0, "after reset");

    // EVERY CODE ON EVERY CHANNEL
    // All four codes change on one edge, so the SARs queue and are served in
    // turn from the channel after the one last served. Then CHECK and a pulse on
    // every channel at once, each channel at its own width.
    for (int value = 0; value < 32; value++) begin
      for (int k = 0; k < CHANNELS; k++) codes[5*k+:5] = 5'((value + 8 * k + 1) % 32);
      set_codes(codes, '1, $sformatf("codes from %0d", (value + 1) % 32));
      fork
        check_on(0, 50);
        check_on(1, 51);
        check_on(2, 52);
        check_on(3, 53);
      join
      clocks(4);
      fork
        pulse_on(0, 20);
        pulse_on(1, 1 + value);
        pulse_on(2, 40 - value);
        pulse_on(3, 5);
      join
      clocks(10);
      wait_all_ready($sformatf("codes from %0d", (value + 1) % 32));
    end
    expect_flags('0, '0, "every code");

    // CODES IN PART
    // Two channels, then three, take new codes; the order follows the channel
    // last served, whichever it was.
    set_codes({5'd9, 5'd12, 5'd27, 5'd4}, 4'b0110, "channels 1 and 2");
    set_codes({5'd30, 5'd13, 5'd22, 5'd6}, 4'b1101, "channels 0, 2 and 3");
    set_codes({5'd30, 5'd13, 5'd3, 5'd6}, 4'b0010, "channel 1");

    // A SAR WHILE OTHER CHANNELS PULSE OR CHECK
    // Each channel in turn takes a new code while one neighbour runs a pulse
    // whose STIM rises during the SAR, one is in CHECK and one is in the
    // cathodic phase of a pulse started before. The checks against the channel
    // alone show that none of them moves.
    for (int aggressor = 0; aggressor < CHANNELS; aggressor++) begin
      int pulsing, checking, late;
      pulsing  = (aggressor + 1) % CHANNELS;
      checking = (aggressor + 2) % CHANNELS;
      late     = (aggressor + 3) % CHANNELS;
      fork
        check_on(checking, 80);
        pulse_on(late, 14);
        begin
          clocks(20);
          @(negedge clk) code[5*aggressor+:5] = code[5*aggressor+:5] ^ 5'b10101;
          clocks(3);
          fork
            pulse_on(pulsing, 12);
            begin
              clocks(7);
              expect_that(mux[aggressor] && p_elec[pulsing],
                          $sformatf("channel %0d's pulse during channel %0d's SAR", pulsing, aggressor));
              expect_that(n_elec[late] && !p_elec[late],
                          $sformatf("channel %0d cathodic during channel %0d's SAR", late, aggressor));
              expect_that(p_elec[checking] && n_elec[checking],
                          $sformatf("channel %0d in CHECK during channel %0d's SAR", checking, aggressor));
            end
          join
        end
      join
      wait_all_ready($sformatf("SAR on channel %0d", aggressor));
    end

    // A channel waiting for the SAR engine takes no STIM. Channel 3 is served
    // after channel 2, and its STIM, which rises while channel 2's SAR runs, is
    // dropped.
    pulse_count = pulses[3];
    @(negedge clk) begin
      code[5*2+:5] = 5'd15;
      code[5*3+:5] = 5'd16;
    end
    clocks(8);
    expect_that(mux[2] && !ready[3], "channel 3 waits for channel 2's SAR");
    pulse_on(3, 4);
    wait_all_ready("STIM while waiting");
    clocks(30);
    expect_that(pulses[3] == pulse_count, "channel 3 took STIM while waiting for the SAR engine");

    // A code written during a channel's own pulse waits for the pulse to end,
    // while a neighbour's SAR runs meanwhile.
    fork
      pulse_on(1, 30);
      begin
        clocks(10);
        code[5*1+:5] = 5'd26;
        code[5*0+:5] = 5'd11;
        clocks(10);
        expect_that(mux[0] && p_elec[1], "channel 0's SAR during channel 1's pulse");
      end
    join
    wait_all_ready("code during a pulse");

    // LONG PULSES BESIDE SHORT ONES
    fork
      pulse_on(0, 259);
      pulse_on(1, 255);
      begin
        clocks(100);
        pulse_on(2, 1);
        pulse_on(3, 30);
      end
    join
    clocks(20);
    wait_all_ready("long pulses");

    // ELECTRODE MONITOR
    // 20-clock pulses at the 47-clock period on every healthy channel raise no flag.
    rises_before = flag_rises;
    pulse_train('1, 20, 47, 3);
    clocks(20);
    expect_flags('0, '0, "pulses at the 47-clock period");
    expect_that(flag_rises == rises_before, "a flag rose during pulses at the 47-clock period");

    // A lead leaking 20 uA into ELEC2 is flagged high after its pulse, and the
    // reading on the next pulse's first edge is kept.
    channel[2].leak_current = LEAK_A;
    rises_before = flag_rises;
    pulse_train('1, 20, 47, 3);
    clocks(20);
    expect_flags(4'b0100, '0, "leak on ELEC2");
    expect_that(flag_rises == rises_before + 1, "EHI[2] rose once and was kept through the train");

    // Without the leak, channel 2's next pulse clears the flag on its first edge.
    channel[2].leak_current = 0.0;
    fork
      pulse_on(2, 10);
      begin
        int waited;
        waited = 0;
        do begin
          @(posedge clk);
          #1;
        end while (dut.channel[2].state != dut.PRIME && ++waited < 20);
        expect_that(dut.channel[2].state == dut.PRIME && !ehi[2], "EHI[2] cleared on the first edge of the next pulse");
      end
    join
    clocks(30);
    expect_flags('0, '0, "after a clean pulse on channel 2");

    // Channel 1 calibrated with 12 uA into CAL takes a sink code two steps too
    // large. Its pulses raise no flag, since no DAC drives ELEC when the monitor
    // reads, but CHECK shows the imbalance as ELEC low.
    channel[1].cal_current = CAL_FAULT_A;
    alone_valid[1] = 1'b0;
    codes = code;
    codes[5*1+:5] = 5'd17;
    set_codes(codes, 4'b0010, "channel 1 with a current into CAL");
    rises_before = flag_rises;
    pulse_train('1, 20, 47, 3);
    clocks(20);
    expect_flags('0, '0, "pulses with channel 1 miscalibrated");
    fork
      check_on(0, 50);
      check_on(1, 50);
      check_on(2, 50);
      check_on(3, 50);
    join
    clocks(4);
    expect_flags('0, 4'b0010, "CHECK with channel 1 miscalibrated");
    expect_that(flag_rises == rises_before + 1, "one flag in CHECK");

    // The flag holds through pulses on other channels and clears with channel 1's next pulse.
    pulse_train(4'b1101, 10, 40, 1);
    clocks(20);
    expect_flags('0, 4'b0010, "ELO[1] held");
    pulse_on(1, 10);
    clocks(30);
    expect_flags('0, '0, "after channel 1's next pulse");

    // Calibrated again without the current, channel 1 is clean in CHECK.
    channel[1].cal_current = 0.0;
    codes[5*1+:5] = 5'd18;
    set_codes(codes, 4'b0010, "channel 1 without the current");
    alone_valid[1] = 1'b1;
    check_on(1, 50);
    clocks(4);
    expect_flags('0, '0, "CHECK on channel 1 calibrated again");

    // Reset clears a flag at once.
    channel[3].leak_current = -LEAK_A;
    pulse_on(3, 10);
    clocks(30);
    expect_flags('0, 4'b1000, "leak out of ELEC3");
    channel[3].leak_current = 0.0;
    rst_n = 1'b0;
    #10;
    expect_flags('0, '0, "in reset");
    clocks(3);
    @(negedge clk) rst_n = 1'b1;
    wait_all_ready("after the last reset");

    // MODES SEEN
    for (int k = 0; k < CHANNELS; k++)
      for (int s = 0; s < 8; s++)
        expect_that(visits[k][s] > 0, $sformatf("channel %0d never in state %0d", k, s));
    reading_count = 0;
    pulse_count = 0;
    for (int k = 0; k < CHANNELS; k++) begin
      reading_count += readings[k];
      pulse_count += pulses[k];
    end

    $display("logic4_tb: %0d checks, %0d pulses, %0d CHECK readings, %0d SARs", checks, pulse_count,
             reading_count, sars);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #(40000.0 * PERIOD);
    $fatal(1, "logic4_tb: time limit");
  end

endmodule
