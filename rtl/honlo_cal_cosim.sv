// Honlo calibration for d_cosim

module honlo_cal_cosim #(
  parameter int TARGET_1 = honlo_cal_pkg::FIRST_TARGET,
  parameter int TARGET_2 = honlo_cal_pkg::SECOND_TARGET
) (
  input  logic [2:0] inputs,
  output logic [8:0] outputs
);

  // d_cosim takes the most significant bit of each vector first, so the instance
  // line lists [ref div en] and [code4 code3 code2 code1 code0 run done fail settle].
  honlo_cal #(
    .TARGET_1 (TARGET_1),
    .TARGET_2 (TARGET_2)
  ) calibration (
    .ref_clk (inputs[2]),
    .div     (inputs[1]),
    .en      (inputs[0]),
    .code    (outputs[8:4]),
    .run     (outputs[3]),
    .done    (outputs[2]),
    .fail    (outputs[1]),
    .settle  (outputs[0])
  );

  // Report each decision as the run goes
  // The wrapper counts div itself, so each line comes from the pins and not from the logic's
  // registers. It is printed on the falling ref edge after the read, once the new code is out.
  logic [31:0] reference_cycle;
  logic [31:0] div_edges;
  logic [31:0] opened_at;
  logic [31:0] window_count;
  logic [31:0] since_close;
  logic [31:0] decision;
  logic        run_seen;
  logic        reading;

  always @(posedge inputs[1]) div_edges <= div_edges + 1;

  always @(posedge outputs[3]) opened_at <= div_edges;

  always @(negedge inputs[2]) begin
    if (!inputs[0]) begin
      reference_cycle <= '0;
      decision        <= '0;
      run_seen        <= 1'b0;
      reading         <= 1'b0;
    end else begin
      reference_cycle <= reference_cycle + 1;
      run_seen        <= outputs[3];

      // Take the count when run has fallen
      if (run_seen && !outputs[3] && !outputs[2]) begin
        window_count <= div_edges - opened_at;
        since_close  <= '0;
        reading      <= 1'b1;
      end else if (reading) begin
        since_close <= since_close + 1;

        // Print once the logic has read the count and set the code
        if (since_close + 1 == 32'(honlo_cal_pkg::READ_WAIT)) begin
          reading  <= 1'b0;
          decision <= decision + 1;
          $display("decision %s cycle %0d count %0d code %0d%s",
                   decision + 1 > 32'(honlo_cal_pkg::DECISIONS) ? "final" : $sformatf("%0d", decision + 1),
                   reference_cycle + 1, window_count, outputs[8:4],
                   outputs[2] ? $sformatf(" done 1 fail %0d", outputs[1]) : "");
          $fflush();
        end
      end
    end
  end

endmodule
