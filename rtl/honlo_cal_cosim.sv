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

endmodule
