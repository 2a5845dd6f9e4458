// Runs the channel model through every anodic code and pulse width.
`timescale 1ns / 1ps

module model_run;

  localparam real CLOCK_NS = 5000.0;   // 200 kHz
  localparam real HOLD_NS = 200000.0;  // residual read 200 us after S5 opens
  localparam int WAIT_CLOCKS = 100;
  localparam int LATE_CLOCKS = 1000;  // 5 ms

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] code = '0;
  logic       stim = 1'b0;
  logic       check = 1'b0;
  logic       ready;
  logic [4:0] trim;
  real        i_elec, q_elec;

  always #(CLOCK_NS / 2) clk = ~clk;

  lilstimtrim_model u_model (
      .clk   (clk),
      .rst_n (rst_n),
      .code  (code),
      .stim  (stim),
      .check (check),
      .ready (ready),
      .trim  (trim),
      .i_elec(i_elec),
      .q_elec(q_elec)
  );

  // A code change shows on READY two clocks later, through the synchroniser.
  task automatic wait_ready();
    integer clocks;
    clocks = 0;
    repeat (4) @(negedge clk);
    while (!ready) begin
      @(negedge clk);
      clocks++;
      if (clocks > WAIT_CLOCKS) $fatal(1, "model_run: READY did not rise within %0d clocks", WAIT_CLOCKS);
    end
  endtask

  // CHECK
  // The residual is read 200 us after S5 opens in the ACAL that CHECK starts with.
  task automatic check_residual(input integer fd, input string kind, input integer value);
    @(negedge clk) check = 1'b1;
    @(posedge u_model.u_channel.s5_s);
    @(negedge u_model.u_channel.s5_s);
    #(HOLD_NS);
    u_model.u_channel.update();
    if (kind == "residual")
      $fdisplay(fd, "acal %0d %0d %.9e %.9e %.9e %0d", value, trim, u_model.u_channel.acal_cal_v,
                u_model.u_channel.acal_gate_v, u_model.u_channel.acal_mc_a,
                u_model.u_channel.acal_in_window);
    $fdisplay(fd, "%s %0d %.9e %0d", kind, value, i_elec, u_model.u_channel.acal_in_window);
    @(negedge clk) check = 1'b0;
    wait_ready();
  endtask

  // PULSE
  // STIM is held for the width, or past the 255-clock limit. The charge is
  // read once both phases have stopped.
  task automatic pulse(input integer fd, input integer width);
    real start_charge;
    integer anodic_clocks, cathodic_clocks, clocks;
    start_charge = q_elec;
    anodic_clocks = 0;
    cathodic_clocks = 0;
    @(negedge clk) stim = 1'b1;
    clocks = 0;
    while (clocks < width + 4 || u_model.u_channel.p_elec_s || u_model.u_channel.n_elec_s || !ready) begin
      @(negedge clk);
      if (u_model.u_channel.p_elec_s) anodic_clocks++;
      if (u_model.u_channel.n_elec_s) cathodic_clocks++;
      clocks++;
      if (clocks == width) stim = 1'b0;
      if (clocks > 2 * width + 40) $fatal(1, "model_run: the pulse of width %0d did not end", width);
    end
    repeat (2) @(negedge clk);
    $fdisplay(fd, "charge %0d %0d %.9e %0d %0d", code, width, q_elec - start_charge, anodic_clocks, cathodic_clocks);
  endtask

  string params_path, out_path;
  integer fd;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_run: no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_run: no +out=FILE");
    u_model.u_channel.load_params(params_path);
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "model_run: cannot write %s", out_path);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    for (int value = 0; value < 32; value++) begin
      @(negedge clk) code = value;
      wait_ready();

      check_residual(fd, "residual", value);

      // PULSES
      pulse(fd, 1);
      pulse(fd, 20);
      pulse(fd, 255);
    end

    // CHECK 5 ms after READY, at full scale
    @(negedge clk) code = 5'd31;
    wait_ready();
    repeat (LATE_CLOCKS) @(negedge clk);
    check_residual(fd, "late", 31);

    $fdisplay(fd, "end");
    $fclose(fd);
    $finish;
  end

endmodule
