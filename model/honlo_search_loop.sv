// Honlo search loop on the model

module honlo_search_loop (
  input  logic       ref_clk,
  input  logic       en,
  input  real        vtune,
  input  real        vdd,
  input  real        temperature,
  input  real        scale,
  output logic       div,
  output logic [4:0] code,
  output logic       run,
  output logic       done,
  output logic       fail,
  output logic       settle,
  output real        divider_frequency
);

  real frequency;
  real amplitude;
  real supply_current;

  honlo_cal calibration (
    .ref_clk (ref_clk),
    .div     (div),
    .en      (en),
    .code    (code),
    .run     (run),
    .done    (done),
    .fail    (fail),
    .settle  (settle)
  );

  honlo_vco vco (
    .en             (en),
    .code           (code),
    .vtune          (vtune),
    .vdd            (vdd),
    .temperature    (temperature),
    .frequency      (frequency),
    .amplitude      (amplitude),
    .supply_current (supply_current)
  );

  // Scale the divider's input by the tank spread, or by 0 for a VCO that has stopped
  assign divider_frequency = frequency * scale;

  honlo_div16_model divider (
    .run       (run),
    .frequency (divider_frequency),
    .div       (div)
  );

endmodule
