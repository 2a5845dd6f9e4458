// Bookkeeping and clock counting shared by the sequencer's testbenches.

  // BOOKKEEPING
  int checks = 0, failures = 0;
  task automatic expect_that(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #100;
  endtask

  // Clocks from now until READY is seen rising after an edge.
  task automatic clocks_to_ready(output int count);
    logic seen_low = !ready;
    count = 0;
    while (count < 200) begin
      @(posedge clk);
      count++;
      #1;
      if (!ready) seen_low = 1'b1;
      else if (seen_low) break;
    end
  endtask
