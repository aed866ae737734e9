// Honlo VCO model sweep

`timescale 1ns / 1fs

module honlo_vco_sweep;
  // Tail step of the pushing, as the phase-noise bench takes it
  localparam real TAIL_STEP = 200e-6;

  logic       en = 0;
  logic [4:0] code = 5'd16;
  real        vtune = 0.9;
  real        vdd = 1.8;
  real        temperature = 27.0;
  real        frequency;
  real        amplitude;
  real        supply_current;
  real        frequency_up;
  real        amplitude_up;
  real        current_up;
  real        frequency_down;
  real        amplitude_down;
  real        current_down;

  honlo_vco model (.en, .code, .vtune, .vdd, .temperature, .frequency, .amplitude, .supply_current);
  honlo_vco #(.tail_shift(TAIL_STEP)) model_up (.en, .code, .vtune, .vdd, .temperature,
    .frequency(frequency_up), .amplitude(amplitude_up), .supply_current(current_up));
  honlo_vco #(.tail_shift(-TAIL_STEP)) model_down (.en, .code, .vtune, .vdd, .temperature,
    .frequency(frequency_down), .amplitude(amplitude_down), .supply_current(current_down));

  initial begin
    real offset;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "honlo_vco_sweep: no +vdd given");
    if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "honlo_vco_sweep: no +temperature given");
    vtune = vdd / 2.0;
    if ($value$plusargs("vtune_offset=%f", offset)) vtune = vdd / 2.0 + offset;
    #1 en = 1;

    // Sweep every code
    for (int index = 0; index < 32; index++) begin
      code = index[4:0];
      #1;
      $display("code %0d frequency_hz %0.6e amplitude_v %0.5f supply_current_a %0.6e", index, frequency, amplitude, supply_current);
      if (index == 16)
        $display("pushing_hz_per_a %0.6e amplitude_v_per_a %0.6e supply_current_step_a %0.6e at code 16",
                 (frequency_up - frequency_down) / (2.0 * TAIL_STEP), (amplitude_up - amplitude_down) / (2.0 * TAIL_STEP),
                 (current_up - current_down) / 2.0);
    end
    $display("sweep done");
    $finish;
  end
endmodule
