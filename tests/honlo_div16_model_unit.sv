// Divide-by-16 model unit test

`timescale 1ns / 1fs

module honlo_div16_model_unit;

  logic run = 1'b0;
  real  frequency = 0.0;
  logic div;

  honlo_div16_model divider (
    .run       (run),
    .frequency (frequency),
    .div       (div)
  );

  int passed = 0;
  int failed = 0;

  // Record div's edges
  realtime rises [0:7];
  realtime falls [0:7];
  int      rise_count = 0;
  int      fall_count = 0;

  always @(posedge div) begin
    if (rise_count < 8) rises[rise_count] = $realtime;
    rise_count++;
  end

  always @(negedge div) begin
    if (fall_count < 8) falls[fall_count] = $realtime;
    fall_count++;
  end

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("  pass  %-44s %s", name, detail);
    end else begin
      failed++;
      $display("  FAIL  %-44s %s", name, detail);
    end
  endtask

  function automatic bit near(input realtime value, input realtime expected);
    return value > expected - 0.000_01 && value < expected + 0.000_01;
  endfunction

  // Release run at a given time and clear the record
  task automatic release_run();
    rise_count = 0;
    fall_count = 0;
    run = 1'b1;
  endtask

  realtime start;

  initial begin
    $display("divide-by-16 model unit test");

    // Hold div low while run is low
    frequency = 1.8e9;
    #100.0;
    check("held low while run is low", div === 1'b0 && rise_count == 0, $sformatf("div %b, %0d rises", div, rise_count));

    // Check the first edge and the period at 1.8 GHz
    $display("steady 1.8 GHz");
    start = $realtime;
    release_run();
    #100.0;
    check("first rise 8 VCO periods after run", near(rises[0] - start, 8.0 / 1.8),
          $sformatf("%.6f ns, expected %.6f", rises[0] - start, 8.0 / 1.8));
    check("first fall 16 VCO periods after run", near(falls[0] - start, 16.0 / 1.8),
          $sformatf("%.6f ns, expected %.6f", falls[0] - start, 16.0 / 1.8));
    check("next rise 16 VCO periods later", near(rises[1] - rises[0], 16.0 / 1.8),
          $sformatf("%.6f ns, expected %.6f", rises[1] - rises[0], 16.0 / 1.8));
    check("rises in 100 ns", rise_count == 11, $sformatf("%0d, expected 11", rise_count));

    // Drop run in the high half and check that div falls at once
    @(posedge div);
    #1.0;
    run = 1'b0;
    #0.001;
    check("low at once when run falls", div === 1'b0, $sformatf("div %b", div));
    #100.0;
    check("no edge after run falls", div === 1'b0, $sformatf("div %b", div));

    // Follow a frequency step inside the division
    $display("frequency step");
    frequency = 2.0e9;
    start = $realtime;
    release_run();
    #10.0;
    frequency = 1.0e9;
    #20.0;
    check("rise at phase 8 before the step", near(rises[0] - start, 4.0), $sformatf("%.6f ns, expected 4", rises[0] - start));
    check("fall at phase 16 before the step", near(falls[0] - start, 8.0), $sformatf("%.6f ns, expected 8", falls[0] - start));
    check("rise at phase 24 after the step", near(rises[1] - start, 14.0), $sformatf("%.6f ns, expected 14", rises[1] - start));

    // Stop the VCO and start it again
    $display("stopped VCO");
    run = 1'b0;
    #10.0;
    frequency = 1.0e9;
    start = $realtime;
    release_run();
    #5.0;
    frequency = 0.0;
    #100.0;
    check("stopped VCO makes no edge", rise_count == 0 && div === 1'b0, $sformatf("%0d rises, div %b", rise_count, div));
    frequency = 1.0e9;
    #10.0;
    check("restart continues from the held phase", rise_count == 1 && near(rises[0] - start, 108.0),
          $sformatf("%0d rises, first at %.6f ns, expected 108", rise_count, rises[0] - start));
    run = 1'b0;

    // Restart from the held state
    $display("restart");
    #10.0;
    frequency = 1.6e9;
    start = $realtime;
    release_run();
    #20.0;
    check("each window starts from the held state", near(rises[0] - start, 5.0),
          $sformatf("%.6f ns, expected 5", rises[0] - start));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "divide-by-16 model unit test failed");
    $finish;
  end

endmodule
