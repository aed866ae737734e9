// Honlo calibration reset test

`timescale 1ns / 1ps

module honlo_cal_reset;

  localparam real REF_PERIOD_NS  = 25.0;
  localparam real DIV_HALF_NS    = 4.444;
  localparam real SLOW_HALF_NS   = 4.6;
  localparam real SAMPLE_DELAY   = 1.0;
  localparam int  LOW_CYCLES     = 8;
  localparam int  MID_SEARCH     = 70;
  localparam int  TOGGLE_CYCLES  = 5;
  localparam int  SEARCH_LIMIT   = 700;
  localparam int  AFTER_DONE     = 20;
  localparam int  REPORT_LIMIT   = 20;

  logic       ref_clk = 1'b0;
  logic       div     = 1'b0;
  logic       en      = 1'b0;
  logic [4:0] code;
  logic       run;
  logic       done;
  logic       fail;
  logic       settle;

  honlo_cal dut (
    .ref_clk (ref_clk),
    .div     (div),
    .en      (en),
    .code    (code),
    .run     (run),
    .done    (done),
    .fail    (fail),
    .settle  (settle)
  );

  // Reference clock
  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // Divider, held low while run is low
  real div_half_ns = DIV_HALF_NS;

  always begin
    div = 1'b0;
    wait (run === 1'b1);
    #(div_half_ns);
    while (run === 1'b1) begin
      div = 1'b1;
      #(div_half_ns);
      div = 1'b0;
      #(div_half_ns);
    end
  end

  always @(negedge run) div = 1'b0;

  // Sample every output after each reference edge
  bit checking = 1'b0;
  int samples  = 0;
  int unknowns = 0;

  task automatic check_output(input string name, input logic [4:0] value, input int width);
    logic [4:0] mask;
    mask = 5'((1 << width) - 1);
    if (^(value & mask) === 1'bx) begin
      unknowns++;
      if (unknowns <= REPORT_LIMIT)
        if (width == 1) $display("reset: unknown %s = %b at %.1f ns", name, value[0], $realtime);
        else            $display("reset: unknown %s = %b at %.1f ns", name, value, $realtime);
    end
  endtask

  always @(ref_clk) begin
    if (checking) begin
      #(SAMPLE_DELAY);
      samples++;
      check_output("code", code, 5);
      check_output("run", {4'b0, run}, 1);
      check_output("done", {4'b0, done}, 1);
      check_output("fail", {4'b0, fail}, 1);
      check_output("settle", {4'b0, settle}, 1);
    end
  end

  // Stop a hung test
  initial begin
    #100_000;
    $display("reset: error, the test timed out");
    $fatal(1, "honlo_cal reset test timed out");
  end

  int cycles;
  bit cleared;
  int scenario_errors = 0;

  // Raise en and count reference cycles until done, within the search limit
  task automatic search_to_done();
    en = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  initial begin
    $display("reset: en low from time zero");

    // Start sampling at the first rising edge of ref
    // With en low from time zero and no edge on it, enable_sync clears only at that edge, so
    // code, run, done and fail are unknown until then. settle is gated by en and is low from time zero.
    @(posedge ref_clk);
    checking = 1'b1;
    repeat (LOW_CYCLES) @(posedge ref_clk);

    // Raise en between reference edges
    $display("reset: en high for %0d reference cycles", MID_SEARCH);
    #3.0;
    en = 1'b1;
    repeat (MID_SEARCH) @(posedge ref_clk);

    // Confirm the search is under way
    #7.0;
    if (run !== 1'b1 || code === 5'd16 || done !== 1'b0) begin
      $display("reset: error, the search is not under way at the toggle (run %b code %0d done %b)",
               run, code, done);
      scenario_errors++;
    end
    $display("reset: en low mid-search at code %0d", code);
    en = 1'b0;
    repeat (TOGGLE_CYCLES) @(posedge ref_clk);

    // Search again to the end
    #3.0;
    $display("reset: en high again");
    search_to_done();
    if (done !== 1'b1) begin
      $display("reset: error, done did not rise within %0d reference cycles", SEARCH_LIMIT);
      scenario_errors++;
    end
    $display("reset: done after %0d reference cycles, code %0d, fail %b", cycles, code, fail);
    repeat (AFTER_DONE) @(posedge ref_clk);

    // Search with the divider 3.4% slow, which must end in fail
    $display("reset: en low, then a search with div at %.1f MHz", 500.0 / SLOW_HALF_NS);
    en = 1'b0;
    div_half_ns = SLOW_HALF_NS;
    repeat (TOGGLE_CYCLES) @(posedge ref_clk);
    #3.0;
    search_to_done();
    if (done !== 1'b1 || fail !== 1'b1) begin
      $display("reset: error, the slow search did not end in fail (done %b fail %b)", done, fail);
      scenario_errors++;
    end
    $display("reset: done after %0d reference cycles, code %0d, fail %b", cycles, code, fail);
    repeat (AFTER_DONE) @(posedge ref_clk);

    // Lower en after the failed search, which must clear fail and done at once
    #3.0;
    en = 1'b0;
    #(SAMPLE_DELAY);
    cleared = fail === 1'b0 && done === 1'b0 && run === 1'b0 && code === 5'd16;
    if (cleared) begin
      $display("reset: en low clears fail");
    end else begin
      $display("reset: error, en low left fail %b done %b run %b code %0d", fail, done, run, code);
      scenario_errors++;
    end
    repeat (LOW_CYCLES) @(posedge ref_clk);
    #(SAMPLE_DELAY + 1.0);

    // Count a failed scenario as a figure, so that the unknown outputs of the same run still count
    $display("unknown_outputs = %0d", unknowns);
    $display("samples = %0d", samples);
    $display("scenario_errors = %0d", scenario_errors);
    $display("reset: finished");
    $finish;
  end

endmodule
