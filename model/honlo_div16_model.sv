// Honlo divide-by-16 model

`timescale 1ns / 1fs

module honlo_div16_model (
  input  logic run,
  input  real  frequency,  // Hz, 0 for a stopped VCO
  output logic div
);

  localparam real HALF_DIVISION = 8.0;

  // Phase state
  // The phase is held as an anchor (time, phase, frequency) that moves only when run or the
  // frequency changes, and each edge time is computed from it, so time rounding never accumulates.
  realtime     anchor_time      = 0.0;
  real         anchor_phase     = 0.0;
  real         anchor_frequency = 0.0;
  int unsigned toggles          = 0;
  int unsigned generation       = 0;
  logic        counting         = 1'b0;

  initial div = 1'b0;

  // Phase in VCO periods since run rose
  function automatic real phase_now();
    return anchor_phase + anchor_frequency * 1.0e-9 * ($realtime - anchor_time);
  endfunction

  // Schedule the next half-division edge
  // Every change starts a new waiter and bumps the generation, so a stale waiter wakes and does nothing.
  event edge_due;

  task automatic schedule();
    int unsigned ticket;
    realtime     delay;
    generation++;
    ticket = generation;
    if (counting && anchor_frequency > 0.0) begin
      delay = anchor_time + (HALF_DIVISION * real'(toggles + 1) - anchor_phase) / (anchor_frequency * 1.0e-9)
            - $realtime;
      if (delay < 0.0) delay = 0.0;
      fork
        begin
          // A frequency change on an edge's own step leaves a delay of zero
          /* verilator lint_off ZERODLY */
          #(delay);
          /* verilator lint_on ZERODLY */
          if (ticket == generation) -> edge_due;
        end
      join_none
    end
  endtask

  // Toggle div on each half division
  always @(edge_due) begin
    toggles++;
    div = toggles[0];
    schedule();
  end

  // Release and hold with run
  always @(run) begin
    if (run) begin
      counting         = 1'b1;
      toggles          = 0;
      anchor_phase     = 0.0;
      anchor_time      = $realtime;
      anchor_frequency = frequency;
      div              = 1'b0;
    end else begin
      counting = 1'b0;
      div      = 1'b0;
    end
    schedule();
  end

  // Follow a frequency change
  always @(frequency) begin
    if (counting) begin
      anchor_phase = phase_now();
      anchor_time  = $realtime;
    end
    anchor_frequency = frequency < 0.0 ? 0.0 : frequency;
    schedule();
  end

endmodule
