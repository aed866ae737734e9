// Honlo logic bench on the model

`timescale 1ns / 1fs

module honlo_logic_bench;
  import honlo_cal_pkg::*;

  localparam real REF_PERIOD_NS   = 25.0;
  localparam real TARGET_HZ       = 1.8e9;
  localparam real RESIDUAL_PCT    = 0.8;
  localparam real SPREAD_FIRST    = -0.08;
  localparam real SPREAD_LAST     = 0.08;
  localparam int  SPREAD_STEPS    = 1600;
  localparam int  ABSENT_CYCLES   = 700;
  localparam real OUTSIDE [6]     = '{-0.25, -0.16, -0.12, 0.12, 0.16, 0.25};
  localparam int  WINDOWS         = DECISIONS + 1;

  // Enable-to-done bound in reference edges
  // Two edges go to the enable synchroniser, then the start-up wait, every window, every read
  // and the settling after each of the six decisions. Nothing in the logic waits on div.
  localparam int SEARCH_CYCLES = 2 + START_WAIT
                               + WINDOW_1 + WINDOW_2 + WINDOW_3 + WINDOW_4 + WINDOW_5 + WINDOW_6 + WINDOW_FINAL
                               + WINDOWS * READ_WAIT + DECISIONS * SETTLE_WAIT;

  logic       ref_clk       = 1'b0;
  logic       ref_running   = 1'b1;
  logic       en            = 1'b0;
  logic       div;
  logic [4:0] code;
  logic       run;
  logic       done;
  logic       fail;
  logic       settle;

  real vdd;
  real temperature;
  real vtune;
  real spread        = 0.0;
  real vco_running   = 1.0;
  real divider_frequency;

  // A scale of 0 stands for a VCO that has stopped
  honlo_search_loop dut (
    .ref_clk           (ref_clk),
    .en                (en),
    .vtune             (vtune),
    .vdd               (vdd),
    .temperature       (temperature),
    .scale             ((1.0 + spread) * vco_running),
    .div               (div),
    .code              (code),
    .run               (run),
    .done              (done),
    .fail              (fail),
    .settle            (settle),
    .divider_frequency (divider_frequency)
  );

  // Second model for the bank's reach
  logic [4:0] probe_code = 5'd0;
  real        probe_frequency;
  real        probe_amplitude;
  real        probe_current;
  real        reach [0:31];

  honlo_vco probe (
    .en             (1'b1),
    .code           (probe_code),
    .vtune          (vtune),
    .vdd            (vdd),
    .temperature    (temperature),
    .frequency      (probe_frequency),
    .amplitude      (probe_amplitude),
    .supply_current (probe_current)
  );

  // Reference clock, stopped in its current level while ref_running is low
  always begin
    #(REF_PERIOD_NS / 2.0);
    if (ref_running) ref_clk = ~ref_clk;
  end

  // Case bookkeeping
  string case_key  = "";
  int    checks    = 0;
  int    failed    = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failed++;
      $display("check %s %s FAIL %s", case_key, name, detail);
    end
  endtask

  // Reference edges since en rose
  int cycle = 0;

  always @(posedge ref_clk or negedge en) begin
    if (!en) cycle = 0;
    else     cycle++;
  end

  // Count div edges and integrate the VCO phase in each window
  int      observed = 0;
  real     window_phase = 0.0;
  real     last_frequency = 0.0;
  realtime last_time = 0.0;
  bit      window_open = 1'b0;

  always @(posedge div) if (window_open) observed++;

  always @(divider_frequency) begin
    if (window_open) window_phase += last_frequency * 1.0e-9 * ($realtime - last_time);
    last_frequency = divider_frequency;
    last_time      = $realtime;
  end

  // Step settings of the reference search
  function automatic int target_of(input int index);
    case (index)
      1:       return FIRST_TARGET;
      2:       return SECOND_TARGET;
      3:       return TARGET_3;
      4:       return TARGET_4;
      5:       return TARGET_5;
      6:       return TARGET_6;
      default: return TARGET_FINAL;
    endcase
  endfunction

  function automatic int window_of(input int index);
    case (index)
      1:       return WINDOW_1;
      2:       return WINDOW_2;
      3:       return WINDOW_3;
      4:       return WINDOW_4;
      5:       return WINDOW_5;
      6:       return WINDOW_6;
      default: return WINDOW_FINAL;
    endcase
  endfunction

  function automatic int step_of(input int index);
    case (index)
      1:       return STEP_1;
      2:       return STEP_2;
      3:       return STEP_3;
      4:       return STEP_4;
      5:       return STEP_5;
      default: return STEP_6;
    endcase
  endfunction

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic string signed_text(input real value);
    return $sformatf("%s%.4f", value < 0.0 ? "-" : "+", magnitude(value));
  endfunction

  // Follow each search with the reference search
  int  expected_code;
  bit  expected_done;
  bit  expected_fail;
  int  chosen_count;
  int  windows_seen;

  always begin
    int      index;
    int      target;
    int      count;
    int      rounded;
    int      best_code;
    int      best_error;
    int      best_window;
    int      last_code;
    int      last_error;
    int      last_count;
    int      error;
    int      read_edges;
    real     exact;
    real     width;
    realtime opened;
    bit      nearer;
    int      window_code;

    wait (en === 1'b1);
    expected_code = INITIAL_CODE;
    expected_done = 1'b0;
    expected_fail = 1'b0;
    chosen_count  = -1;
    windows_seen  = 0;
    best_code     = INITIAL_CODE;
    best_error    = -1;
    best_window   = 1;
    last_code     = INITIAL_CODE;
    last_error    = -1;
    last_count    = -1;

    for (index = 1; index <= WINDOWS && en && !expected_done; index++) begin

      // Open the window
      @(posedge run or negedge en);
      if (!en) break;
      check($sformatf("window_%0d_code", index), code == 5'(expected_code),
            $sformatf("code %0d while %0d was expected", code, expected_code));
      observed       = 0;
      window_phase   = 0.0;
      last_frequency = divider_frequency;
      last_time      = $realtime;
      window_open    = 1'b1;
      opened         = $realtime;
      window_code    = expected_code;

      // Close it and compare the count
      @(negedge run or negedge en);
      window_open = 1'b0;
      if (!en) break;
      window_phase += last_frequency * 1.0e-9 * ($realtime - last_time);
      last_time     = $realtime;
      windows_seen  = index;
      width   = ($realtime - opened) / REF_PERIOD_NS;
      exact   = window_phase / 16.0;
      rounded = int'($floor(exact + 0.5));
      count   = observed;
      target  = target_of(index);
      check($sformatf("window_%0d_length", index), width > window_of(index) - 0.001 && width < window_of(index) + 0.001,
            $sformatf("%.3f reference cycles", width));
      check($sformatf("window_%0d_count", index), count == rounded || magnitude(exact + 0.5 - $floor(exact + 0.5)) < 1.0e-6,
            $sformatf("%0d div edges for %.4f", count, exact));
      $display("window %s %0d %0d %.6f %0d %0d", case_key, index, target, exact, count, expected_code);

      // Decide as the specification does
      error  = distance(count, target);
      nearer = best_error < 0 || error * best_window < best_error * window_of(index);
      if (count == 0) begin
        expected_code = best_code;
        expected_fail = 1'b1;
        expected_done = 1'b1;
      end else if (index == WINDOWS) begin
        if (error * WINDOW_6 < last_error * WINDOW_FINAL) chosen_count = count;
        else begin
          expected_code = last_code;
          chosen_count  = last_count;
        end
        expected_fail = distance(chosen_count, TARGET_FINAL) > FAIL_COUNTS;
        expected_done = 1'b1;
      end else begin
        if (index == DECISIONS) begin
          last_code  = window_code;
          last_error = error;
          last_count = count;
        end
        if (count >= target) expected_code = expected_code + step_of(index) > CODE_MAX ? CODE_MAX : expected_code + step_of(index);
        else                 expected_code = expected_code < step_of(index) ? 0 : expected_code - step_of(index);
      end
      if (count != 0 && nearer) begin
        best_code   = window_code;
        best_error  = error;
        best_window = window_of(index);
      end

      // Read the decision
      read_edges = 0;
      while (read_edges < READ_WAIT && en) begin
        @(posedge ref_clk or negedge en);
        if (en) read_edges++;
      end
      if (!en) break;
      #1.0;
      check($sformatf("decision_%0d_code", index), code == 5'(expected_code),
            $sformatf("code %0d while %0d was expected", code, expected_code));
      check($sformatf("decision_%0d_status", index), done == expected_done && fail == expected_fail,
            $sformatf("done %b fail %b while %b %b was expected", done, fail, expected_done, expected_fail));

      // Follow the logic after a wrong decision, so that each later decision is judged on its own
      if (code != 5'(expected_code)) expected_code = int'(code);
    end

    wait (en === 1'b0);
  end

  // Cases
  int    done_cycle;
  string case_kind;

  function automatic real error_pct(input real value);
    return 100.0 * (value > TARGET_HZ ? value - TARGET_HZ : TARGET_HZ - value) / TARGET_HZ;
  endfunction

  task automatic begin_case(input string kind, input string key);
    case_kind = kind;
    case_key  = key;
    checks    = 0;
    failed    = 0;
    $display("case %s %s", key, kind);
  endtask

  task automatic end_case();
    $display("result %s checks=%0d failed=%0d code=%0d done=%0d fail=%0d done_cycle=%0d error_pct=%.4f",
             case_key, checks, failed, code, done, fail, done_cycle, error_pct(divider_frequency));
  endtask

  // Check the state that en low or an absent ref must hold
  task automatic check_reset(input string name);
    check(name, code == 5'(INITIAL_CODE) && run === 1'b0 && done === 1'b0 && fail === 1'b0 && div === 1'b0,
          $sformatf("code %0d run %b done %b fail %b div %b", code, run, done, fail, div));
  endtask

  // Lower en for a few reference cycles, then raise it between two edges
  task automatic enable();
    en = 1'b0;
    repeat (4) @(posedge ref_clk);
    #3.0;
    en = 1'b1;
  endtask

  // Wait for done within the bound and keep the cycle it rose on
  task automatic finish();
    done_cycle = -1;
    for (int i = 0; i < SEARCH_CYCLES + 20 && done_cycle < 0; i++) begin
      @(posedge ref_clk);
      #1.0;
      if (done) done_cycle = cycle;
    end
    #2.0;
    check("done_in_bound", done_cycle > 0 && done_cycle <= SEARCH_CYCLES,
          $sformatf("done after %0d reference cycles, bound %0d", done_cycle, SEARCH_CYCLES));
    check("reference_search_ended", expected_done, $sformatf("%0d windows seen", windows_seen));
    repeat (2) @(posedge ref_clk);
    check("run_high_after_done", run === 1'b1 && done === 1'b1, $sformatf("run %b done %b", run, done));
  endtask

  // Walk the tank spread
  task automatic spread_walk(input string kind, input real value, output int found);
    bit    reachable;
    real   fastest;
    real   slowest;
    spread = value;
    begin_case(kind, {kind == "spread_walk" ? "walk_" : "outside_", signed_text(value)});
    enable();
    finish();
    fastest   = reach[0] * (1.0 + value);
    slowest   = reach[31] * (1.0 + value);
    reachable = slowest <= TARGET_HZ && fastest >= TARGET_HZ;
    check("fail_from_chosen_count", chosen_count > 0 && fail == (distance(chosen_count, TARGET_FINAL) > FAIL_COUNTS),
          $sformatf("chosen count %0d, fail %b", chosen_count, fail));
    if (reachable) begin
      check("reached_without_fail", done && !fail, $sformatf("done %b fail %b", done, fail));
      check("residual_error", error_pct(divider_frequency) <= RESIDUAL_PCT,
            $sformatf("code %0d, %.4f %% from 1.8 GHz", code, error_pct(divider_frequency)));
    end else begin
      check("nearer_end", code == (slowest > TARGET_HZ ? 5'd31 : 5'd0),
            $sformatf("code %0d, reach %.4f to %.4f GHz", code, slowest * 1.0e-9, fastest * 1.0e-9));

      // Expect fail beyond the residual limit
      // Within it the end code may count 4 off or 3 off, so there fail follows the chosen count alone.
      if (error_pct(divider_frequency) > RESIDUAL_PCT)
        check("fail_out_of_reach", done && fail,
              $sformatf("done %b fail %b, code %0d %.4f %% from 1.8 GHz", done, fail, code, error_pct(divider_frequency)));
    end
    $display("reach %s %0d", case_key, reachable);
    found = int'(code);
    end_case();
  endtask

  // Stop the VCO from enable
  task automatic stopped_vco(input real value);
    spread      = value;
    vco_running = 0.0;
    begin_case("stopped_vco", {"stopped_", signed_text(value)});
    enable();
    finish();
    check("fail_raised", done && fail, $sformatf("done %b fail %b", done, fail));
    end_case();
    vco_running = 1.0;
  endtask

  // Stop the VCO in the middle of window 3
  task automatic stopped_in_window(input real value);
    spread = value;
    begin_case("stopped_in_window_3", {"stopped_window_3_", signed_text(value)});
    enable();
    repeat (3) @(posedge run);
    repeat (WINDOW_3 / 2) @(posedge ref_clk);
    #7.0;
    vco_running = 0.0;
    finish();
    check("fail_raised", done && fail, $sformatf("done %b fail %b", done, fail));
    end_case();
    vco_running = 1.0;
  endtask

  // Lower en at a given point, then search again
  task automatic enable_toggle(input string point, input int window, input int offset, input real low_ns,
                               input int clean_code);
    spread = 0.0;
    begin_case("enable_toggle", $sformatf("toggle_%s", point));
    enable();
    if (window == 0) repeat (offset) @(posedge ref_clk);
    else begin
      repeat (window) @(posedge run);
      if (offset < 0) begin
        @(negedge run);
        repeat (-offset) @(posedge ref_clk);
      end else repeat (offset) @(posedge ref_clk);
    end
    #7.0;
    en = 1'b0;
    #0.5;
    check_reset("reset_at_once");
    /* verilator lint_off ZERODLY */
    #(low_ns - 1.0);
    /* verilator lint_on ZERODLY */
    check_reset("reset_while_low");
    #0.5;
    en = 1'b1;
    finish();
    check("clean_search", done && !fail && code == 5'(clean_code),
          $sformatf("done %b fail %b code %0d, %0d without the toggle", done, fail, code, clean_code));
    end_case();
  endtask

  // Hold ref in one level and raise en
  task automatic reference_absent(input bit level);
    spread = 0.0;
    begin_case("reference_absent", $sformatf("absent_ref_%0d", level));
    en = 1'b0;
    repeat (4) @(posedge ref_clk);
    if (level) @(posedge ref_clk);
    else       @(negedge ref_clk);
    ref_running = 1'b0;
    #3.0;
    en = 1'b1;
    done_cycle = -1;
    for (int i = 0; i < ABSENT_CYCLES; i++) begin
      #(REF_PERIOD_NS);
      if (i % 50 == 0 || i == ABSENT_CYCLES - 1) check_reset($sformatf("still_at_%0d", i));
    end
    end_case();
    en = 1'b0;
    ref_running = 1'b1;
  endtask

  int found;
  int clean_code;

  initial begin
    // Read the plusargs
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "honlo_logic_bench: +vdd=V is required");
    if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "honlo_logic_bench: +temperature=C is required");
    vtune = vdd / 2.0;
    $display("note bench at vdd %.3f V, %.1f C, vtune %.3f V, bound %0d reference cycles", vdd, temperature, vtune, SEARCH_CYCLES);

    // Tabulate the bank's reach
    for (int value = 0; value < 32; value++) begin
      probe_code = 5'(value);
      #1.0;
      reach[value] = probe_frequency;
    end
    $display("note code 0 at %.1f Hz, code 31 at %.1f Hz", reach[0], reach[31]);

    // Check reset before en
    begin_case("reset", "reset_before_en");
    repeat (3) @(posedge ref_clk);
    check_reset("reset_state");
    end_case();

    // Walk the spread
    $display("note spread walk, %0d steps", SPREAD_STEPS + 1);
    clean_code = -1;
    for (int step = 0; step <= SPREAD_STEPS; step++) begin
      spread_walk("spread_walk", SPREAD_FIRST + (SPREAD_LAST - SPREAD_FIRST) * real'(step) / real'(SPREAD_STEPS), found);
      if (step == SPREAD_STEPS / 2) clean_code = found;
      if (step % 400 == 0) $display("note spread walk at step %0d", step);
    end

    // Search outside the walk
    $display("note spread outside the walk");
    foreach (OUTSIDE[i]) spread_walk("outside_walk", OUTSIDE[i], found);

    // Stop the VCO
    $display("note stopped VCO");
    stopped_vco(0.0);
    stopped_vco(-0.06);
    stopped_in_window(-0.04);
    stopped_in_window(0.0);
    stopped_in_window(0.04);

    // Toggle en
    $display("note en toggles");
    enable_toggle("start_wait", 0, 5, 3.0 * REF_PERIOD_NS, clean_code);
    for (int window = 1; window <= WINDOWS; window++) begin
      enable_toggle($sformatf("window_%0d", window), window, window_of(window) / 2, 3.0 * REF_PERIOD_NS, clean_code);
    end
    enable_toggle("read_3", 3, -1, 3.0 * REF_PERIOD_NS, clean_code);
    enable_toggle("settle_3", 3, -(READ_WAIT + 2), 3.0 * REF_PERIOD_NS, clean_code);
    enable_toggle("short_pulse_window_3", 3, WINDOW_3 / 2, 4.0, clean_code);
    enable_toggle("after_done", WINDOWS, window_of(WINDOWS) + READ_WAIT + 10, 3.0 * REF_PERIOD_NS, clean_code);

    // Take ref away
    $display("note absent ref");
    reference_absent(1'b0);
    reference_absent(1'b1);

    $display("end");
    $finish;
  end

endmodule
