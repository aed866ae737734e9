// Honlo VCO model unit bench

`timescale 1ns / 1fs

module honlo_vco_unit;
  logic       en = 0;
  logic [4:0] code = 5'd16;
  real        vtune = 0.9;
  real        vdd = 1.8;
  real        temperature = 27.0;
  real        frequency;
  real        amplitude;
  real        supply_current;
  int         chosen;

  honlo_vco model (.en, .code, .vtune, .vdd, .temperature, .frequency, .amplitude, .supply_current);

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "honlo_vco_unit: no +vdd given");
    if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "honlo_vco_unit: no +temperature given");
    if (!$value$plusargs("code=%d", chosen)) $fatal(1, "honlo_vco_unit: no +code given");
    vtune = vdd / 2.0;
    code = chosen[4:0];

    // Check the outputs with en low, then high
    #1;
    $display("disabled frequency_hz = %0.9e", frequency);
    en = 1;
    #1;
    $display("frequency_hz = %0.9e", frequency);
    $display("amplitude_v = %0.6f", amplitude);
    $display("supply_current_a = %0.6e", supply_current);
    $finish;
  end
endmodule
