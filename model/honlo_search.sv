// Honlo search on the model

`timescale 1ns / 1fs

module honlo_search;
  import honlo_cal_pkg::*;

  localparam real REF_PERIOD_NS = 25.0;
  localparam real TARGET_HZ     = 1.8e9;

  // Enable-to-done in reference edges, two of them for the enable synchroniser
  localparam int SEARCH_CYCLES = 2 + START_WAIT
                               + WINDOW_1 + WINDOW_2 + WINDOW_3 + WINDOW_4 + WINDOW_5 + WINDOW_6 + WINDOW_FINAL
                               + (DECISIONS + 1) * READ_WAIT + DECISIONS * SETTLE_WAIT;

  logic       ref_clk = 1'b0;
  logic       en      = 1'b0;
  logic       div;
  logic [4:0] code;
  logic       run;
  logic       done;
  logic       fail;
  logic       settle;

  real vdd;
  real temperature;
  real vtune;
  real spread = 0.0;
  real tank_scale;
  real divider_frequency;

  honlo_search_loop loop (
    .ref_clk           (ref_clk),
    .en                (en),
    .vtune             (vtune),
    .vdd               (vdd),
    .temperature       (temperature),
    .scale             (1.0 + spread),
    .div               (div),
    .code              (code),
    .run               (run),
    .done              (done),
    .fail              (fail),
    .settle            (settle),
    .divider_frequency (divider_frequency)
  );

  // Reference clock
  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // Count reference edges from en
  int cycle = 0;

  always @(posedge ref_clk) if (en) cycle++;

  // Count div edges in each window
  int count = 0;

  always @(posedge run) count = 0;
  always @(posedge div) if (run && !done) count++;

  // Print each decision after its read
  int decisions = 0;

  always @(negedge run) begin
    int window_count;
    window_count = count;
    repeat (READ_WAIT) @(posedge ref_clk);
    #1.0;
    decisions++;
    if (decisions <= DECISIONS) $display("decision %0d cycle %0d count %0d code %0d", decisions, cycle, window_count, code);
    else                        $display("decision final cycle %0d count %0d code %0d", cycle, window_count, code);
  end

  real initial_frequency;
  int  done_cycle;

  function automatic real error_pct(input real value);
    return 100.0 * (value > TARGET_HZ ? value - TARGET_HZ : TARGET_HZ - value) / TARGET_HZ;
  endfunction

  initial begin
    // Read the plusargs
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "honlo_search: +vdd=V is required");
    if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "honlo_search: +temperature=C is required");
    if (!$value$plusargs("vtune=%f", vtune)) vtune = vdd / 2.0;
    if (!$value$plusargs("spread=%f", spread)) spread = 0.0;
    if (!$value$plusargs("tank_scale=%f", tank_scale)) tank_scale = 1.0;
    $display("search at vdd %.3f V, %.1f C, vtune %.3f V, spread %.4f, tank L times C scaled by %.6f", vdd, temperature, vtune, spread,
             tank_scale);

    // Enable between reference edges and read code 16
    repeat (4) @(posedge ref_clk);
    #3.0;
    en = 1'b1;
    #1.0;
    initial_frequency = divider_frequency;

    // Wait for done, bounded in reference edges
    for (int i = 0; i < SEARCH_CYCLES && !done; i++) begin
      @(posedge ref_clk);
      #1.0;
    end
    if (!done) $fatal(1, "honlo_search: done did not rise within %0d reference cycles", SEARCH_CYCLES);
    done_cycle = cycle;

    // Let the final decision print
    repeat (4) @(posedge ref_clk);
    $display("code = %0d", code);
    $display("frequency_hz = %.1f", divider_frequency);
    $display("error_pct = %.4f", error_pct(divider_frequency));
    $display("initial_frequency_hz = %.1f", initial_frequency);
    $display("initial_error_pct = %.4f", error_pct(initial_frequency));
    $display("done_cycle = %0d", done_cycle);
    $display("fail = %0d", fail);
    $finish;
  end

endmodule
