// Honlo calibration unit test

`timescale 1ns / 1fs

module honlo_cal_unit;

  localparam real REF_PERIOD_NS = 25.0;
  localparam real TARGET_GHZ    = 1.8;
  localparam int  SEARCH_LIMIT  = 700;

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

  int passed = 0;
  int failed = 0;

  // Reference clock
  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // VCO curve: f(code) = centre / sqrt(1 + slope * (code - 16))
  real centre_ghz = 1.8;
  real slope      = 0.0127;
  bit  divider_alive = 1'b1;

  function automatic real vco_ghz(input int value);
    return centre_ghz / $sqrt(1.0 + slope * (value - 16));
  endfunction

  function automatic int nearest_code();
    int  best = 0;
    for (int i = 1; i < 32; i++) begin
      if ($abs(vco_ghz(i) - TARGET_GHZ) < $abs(vco_ghz(best) - TARGET_GHZ)) best = i;
    end
    return best;
  endfunction

  // Divider: held low while run is low, first rising edge 8 VCO periods after run rises
  always begin
    div = 1'b0;
    wait (run === 1'b1);
    #(8.0 / vco_ghz(code));
    while (run === 1'b1) begin
      if (divider_alive) div = 1'b1;
      #(8.0 / vco_ghz(code));
      div = 1'b0;
      #(8.0 / vco_ghz(code));
    end
  end

  always @(negedge run) div = 1'b0;

  // Record windows and code changes
  realtime window_start;
  realtime enable_time;
  realtime code_times [0:15];
  real     windows [0:15];
  int      counts [0:15];
  int      div_edges;
  int      window_count;
  int      code_changes;

  always @(posedge run) begin
    window_start = $realtime;
    div_edges    = 0;
  end

  always @(posedge div) if (run === 1'b1 && !done) div_edges++;

  // Record settle's edges
  realtime settle_fall;
  int      settle_rises;

  always @(negedge settle) settle_fall = $realtime;
  always @(posedge settle) settle_rises++;

  always @(negedge run) begin
    if (window_count < 16) begin
      windows[window_count] = ($realtime - window_start) / REF_PERIOD_NS;
      counts[window_count]  = div_edges;
    end
    window_count++;
  end

  always @(code) begin
    if (en && code_changes < 16) code_times[code_changes] = $realtime - enable_time;
    if (en) code_changes++;
  end

  // Report one check
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("  pass  %-40s %s", name, detail);
    end else begin
      failed++;
      $display("  FAIL  %-40s %s", name, detail);
    end
  endtask

  // Enable the logic after a short reset
  task automatic start_search();
    en = 1'b0;
    repeat (4) @(posedge ref_clk);
    window_count = 0;
    code_changes = 0;
    #3.0;
    enable_time = $realtime;
    en = 1'b1;
  endtask

  // Wait for done, bounded in reference cycles, and count cycles from en
  task automatic finish_search(output int cycles);
    for (int i = 0; i < SEARCH_LIMIT && !done; i++) @(posedge ref_clk);
    #1.0;
    cycles = int'(($realtime - enable_time) / REF_PERIOD_NS);
  endtask

  task automatic search(output int cycles);
    start_search();
    finish_search(cycles);
  endtask

  // Search one VCO curve
  task automatic curve(input string name, input real centre, input real curve_slope, output int cycles);
    int  expected;
    real error_pct;
    centre_ghz    = centre;
    slope         = curve_slope;
    divider_alive = 1'b1;
    expected      = nearest_code();
    search(cycles);
    error_pct = 100.0 * (vco_ghz(code) - TARGET_GHZ) / TARGET_GHZ;
    check({name, " finds the nearest code"}, done && !fail && code == expected,
          $sformatf("code %0d, expected %0d, error %.2f %%, before %.2f %%, %0d cycles",
                    code, expected, error_pct, 100.0 * (vco_ghz(16) - TARGET_GHZ) / TARGET_GHZ, cycles));
    check({name, " keeps run high after done"}, run === 1'b1, "");
  endtask

  // Search a VCO whose last two codes count near 450 and check fail against the chosen count
  task automatic fail_rule(input string name, input real centre, input real curve_slope, input int expected_code,
                           input int window_6_count, input int final_count, input bit expected_fail);
    int cycles;
    centre_ghz    = centre;
    slope         = curve_slope;
    divider_alive = 1'b1;
    search(cycles);
    check({name, " counts as planned"}, window_count == 7 && counts[5] == window_6_count && counts[6] == final_count,
          $sformatf("%0d windows, window 6 counts %0d, final window %0d", window_count, counts[5], counts[6]));
    check({name, expected_fail ? " raises fail" : " leaves fail low"},
          done && fail == expected_fail && code == expected_code,
          $sformatf("done %b fail %b code %0d, expected fail %b at code %0d", done, fail, code, expected_fail, expected_code));
  endtask

  // Stop a hung test
  initial begin
    #400_000;
    $fatal(1, "honlo_cal unit test timed out");
  end

  int  cycles;
  bit  windows_ok;
  string window_list;

  initial begin
    $display("honlo_cal unit test");

    // Check reset with en low
    repeat (5) @(posedge ref_clk);
    check("reset holds code 16 with run low", code == 16 && !run && !done && !fail && settle === 1'b0,
          $sformatf("code %0d run %b done %b fail %b settle %b", code, run, done, fail, settle));

    // Check settle from en to the first window
    $display("settle");
    centre_ghz    = 1.8;
    slope         = 0.0127;
    divider_alive = 1'b1;
    start_search();
    #1.0;
    check("settle rises with en, before reset releases", settle === 1'b1 && run === 1'b0,
          $sformatf("settle %b run %b", settle, run));
    @(posedge run);
    window_start = $realtime;
    #0.001;
    check("settle falls as the first window opens", settle === 1'b0 && $abs(settle_fall - window_start) < 0.001,
          $sformatf("settle %b, %.3f ns before run", settle, window_start - settle_fall));
    settle_rises = 0;
    finish_search(cycles);
    check("settle stays low through the search", done && settle === 1'b0 && settle_rises == 0,
          $sformatf("done %b settle %b, %0d rises", done, settle, settle_rises));

    // Check windows and timing on a nominal curve
    $display("nominal curve");
    curve("nominal", 1.80, 0.0127, cycles);
    windows_ok  = window_count == 7;
    window_list = "";
    foreach (windows[i]) begin
      if (i < 7) begin
        window_list = {window_list, $sformatf(" %.2f", windows[i])};
        windows_ok &= $abs(windows[i] - (i < 2 ? 16 : i == 2 ? 32 : i < 5 ? 64 : 160)) < 0.01;
      end
    end
    check("windows are 16 16 32 64 64 160 160 cycles", windows_ok, window_list);
    check("second decision within 2 us of en", code_changes >= 2 && code_times[1] < 2000.0,
          $sformatf("%.3f us", code_times[1] / 1000.0));
    check("search ends near 560 cycles", cycles >= 550 && cycles <= 570, $sformatf("%0d cycles", cycles));

    // Search other curves
    $display("other curves");
    curve("slow centre", 1.706, 0.0127, cycles);
    curve("fast centre", 1.920, 0.0127, cycles);
    curve("narrow bank", 1.760, 0.0110, cycles);
    curve("wide bank", 1.866, 0.0150, cycles);
    curve("bottom of the bank", 1.632, 0.0127, cycles);
    curve("top of the bank", 1.953, 0.0127, cycles);

    // Fail with a VCO out of reach
    $display("out-of-range VCO");
    centre_ghz = 2.35;
    slope      = 0.0127;
    search(cycles);
    check("unreachable frequency fails at code 31", done && fail && code == 31,
          $sformatf("done %b fail %b code %0d", done, fail, code));

    // Judge fail on the chosen code's count, 3 and 4 counts from 450 at either end of the bank
    $display("fail rule");
    fail_rule("3 counts slow", 1.59533, 0.0127, 0, 447, 447, 1'b0);
    fail_rule("4 counts slow", 1.59319, 0.0127, 0, 446, 446, 1'b1);
    fail_rule("3 counts fast", 1.97795, 0.0127, 31, 453, 453, 1'b0);
    fail_rule("4 counts fast", 1.98057, 0.0127, 31, 454, 454, 1'b1);

    // Keep fail low when only the final window is off
    // Code 16 counts 450 in window 6, so decision 6 moves to code 17, whose 1% step leaves the
    // final window 4 counts short while code 16 is chosen.
    fail_rule("final window 4 off, chosen code on target", 1.8008, 0.02, 16, 450, 446, 1'b0);

    // Fail with a dead divider
    $display("dead divider");
    centre_ghz    = 1.8;
    divider_alive = 1'b0;
    search(cycles);
    check("dead divider fails at the first read", done && fail && cycles < 40,
          $sformatf("done %b fail %b code %0d after %0d cycles", done, fail, code, cycles));
    check("dead divider keeps code 16 and run high", code == 16 && run === 1'b1, $sformatf("code %0d", code));

    // Stop the divider inside window 3
    $display("divider stopped in window 3");
    divider_alive = 1'b1;
    start_search();
    repeat (3) @(posedge run);
    #(16 * REF_PERIOD_NS);
    divider_alive = 1'b0;
    finish_search(cycles);
    check("stopped divider fails at the window 4 read", done && fail && cycles > 150 && cycles < 170,
          $sformatf("done %b fail %b code %0d after %0d cycles", done, fail, code, cycles));

    // Toggle en inside a window
    $display("en toggle inside window 3");
    divider_alive = 1'b1;
    start_search();
    repeat (3) @(posedge run);
    #(10 * REF_PERIOD_NS);
    en = 1'b0;
    #0.1;
    check("en low returns to reset at once", code == 16 && !run && !done && !fail && settle === 1'b0,
          $sformatf("code %0d run %b done %b fail %b settle %b", code, run, done, fail, settle));
    settle_rises = 0;
    curve("search after the toggle", 1.80, 0.0127, cycles);
    check("settle rises again after the toggle", settle_rises == 1 && settle === 1'b0,
          $sformatf("%0d rises, settle %b", settle_rises, settle));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "honlo_cal unit test failed");
    $finish;
  end

endmodule
