// Honlo VCO real-number model

`timescale 1ns / 1fs

module honlo_vco #(
  // Current added to the tail (A), which the model bench steps to print the pushing
  parameter real tail_shift = 0.0
) (
  input  logic       en,
  input  logic [4:0] code,
  input  real        vtune,          // V
  input  real        vdd,            // V
  input  real        temperature,    // degrees C
  output real        frequency,      // Hz, 0 while en is low
  output real        amplitude,      // V, differential peak
  output real        supply_current  // A, core
);
  localparam int SCALARS = 49;
  localparam int LISTS = 24;
  localparam int LENGTH = 256;
  localparam int WORDS = LENGTH + 2;
  localparam real PI = 3.14159265358979;
  // Half the vtune port's range, with room for the benches' own steps
  localparam real VTUNE_REACH = 0.5;

  // Parts of the tank
  localparam int FIXED = 0;
  localparam int BANK_ON = 1;
  localparam int BANK_OFF = 2;
  localparam int GATE_COUPLING = 3;
  localparam int GATE_SHUNT = 4;
  localparam int GATE_TANK = 5;

  // Lists
  localparam int BIAS = 0;
  localparam int VARACTOR = 1;
  localparam int VARACTOR_TEMPERATURE = 2;
  localparam int PAIR_AMPLITUDE = 3;
  localparam int PAIR_CAPACITANCE = 4;
  localparam int SUPPLY = 12;
  localparam int PAIR_CODE0 = 16;
  localparam int VARACTOR_LOSS = 22;
  localparam int VARACTOR_LOSS_TEMPERATURE = 23;

  localparam int POINTS = 32;
  localparam int UNITS = 31;

  real scalar [0:SCALARS-1];
  real entry [0:LISTS-1][0:LENGTH-1];
  int  length [0:LISTS-1];
  bit  scalar_seen [0:SCALARS-1];
  string scalar_names [0:SCALARS-1];
  string list_names [0:LISTS-1];
  bit  loaded = 0;
  string path = "";

  // Solver counts, set at run time so that Verilator does not unroll the nested loops
  int bisections;
  int resonance_steps;
  int gate_steps;
  int points;

  // Working point of one evaluation
  real delta_vdd;
  real delta_temperature;
  real tail_current_shift;
  real omega;

  // Names of the parameter file by their index
  task automatic name_tables();
    scalar_names[0] = "vdd_v";
    scalar_names[1] = "temperature_c";
    scalar_names[2] = "vdd_min_v";
    scalar_names[3] = "vdd_max_v";
    scalar_names[4] = "temperature_min_c";
    scalar_names[5] = "temperature_max_c";
    scalar_names[6] = "block_frequency_hz";
    scalar_names[7] = "inductance_h";
    scalar_names[8] = "inductor_resistance_ohm";
    scalar_names[9] = "inductor_resistance_vdd_ohm_per_v";
    scalar_names[10] = "inductor_resistance_temperature_ohm_per_c";
    scalar_names[11] = "fixed_capacitance_f";
    scalar_names[12] = "fixed_capacitance_f_vdd_per_v";
    scalar_names[13] = "fixed_capacitance_f_temperature_per_c";
    scalar_names[14] = "fixed_conductance_s";
    scalar_names[15] = "fixed_conductance_s_vdd_per_v";
    scalar_names[16] = "fixed_conductance_s_temperature_per_c";
    scalar_names[17] = "bank_unit_on_capacitance_f";
    scalar_names[18] = "bank_unit_on_capacitance_f_vdd_per_v";
    scalar_names[19] = "bank_unit_on_capacitance_f_temperature_per_c";
    scalar_names[20] = "bank_unit_on_conductance_s";
    scalar_names[21] = "bank_unit_on_conductance_s_vdd_per_v";
    scalar_names[22] = "bank_unit_on_conductance_s_temperature_per_c";
    scalar_names[23] = "bank_unit_off_capacitance_f";
    scalar_names[24] = "bank_unit_off_capacitance_f_vdd_per_v";
    scalar_names[25] = "bank_unit_off_capacitance_f_temperature_per_c";
    scalar_names[26] = "bank_unit_off_conductance_s";
    scalar_names[27] = "bank_unit_off_conductance_s_vdd_per_v";
    scalar_names[28] = "bank_unit_off_conductance_s_temperature_per_c";
    scalar_names[29] = "gate_coupling_capacitance_f";
    scalar_names[30] = "gate_coupling_capacitance_f_vdd_per_v";
    scalar_names[31] = "gate_coupling_capacitance_f_temperature_per_c";
    scalar_names[32] = "gate_coupling_conductance_s";
    scalar_names[33] = "gate_coupling_conductance_s_vdd_per_v";
    scalar_names[34] = "gate_coupling_conductance_s_temperature_per_c";
    scalar_names[35] = "gate_shunt_capacitance_f";
    scalar_names[36] = "gate_shunt_capacitance_f_vdd_per_v";
    scalar_names[37] = "gate_shunt_capacitance_f_temperature_per_c";
    scalar_names[38] = "gate_shunt_conductance_s";
    scalar_names[39] = "gate_shunt_conductance_s_vdd_per_v";
    scalar_names[40] = "gate_shunt_conductance_s_temperature_per_c";
    scalar_names[41] = "gate_tank_capacitance_f";
    scalar_names[42] = "gate_tank_capacitance_f_vdd_per_v";
    scalar_names[43] = "gate_tank_capacitance_f_temperature_per_c";
    scalar_names[44] = "gate_tank_conductance_s";
    scalar_names[45] = "gate_tank_conductance_s_vdd_per_v";
    scalar_names[46] = "gate_tank_conductance_s_temperature_per_c";
    scalar_names[47] = "pair_frequency_code0_hz";
    scalar_names[48] = "pair_frequency_code31_hz";
    list_names[0] = "varactor_bias_v";
    list_names[1] = "varactor_capacitance_f";
    list_names[2] = "varactor_capacitance_temperature_f_per_c";
    list_names[3] = "pair_amplitude_v";
    list_names[4] = "pair_capacitance_f";
    list_names[5] = "pair_capacitance_f_vdd_per_v";
    list_names[6] = "pair_capacitance_f_temperature_per_c";
    list_names[7] = "pair_capacitance_f_tail_per_a";
    list_names[8] = "pair_conductance_s";
    list_names[9] = "pair_conductance_s_vdd_per_v";
    list_names[10] = "pair_conductance_s_temperature_per_c";
    list_names[11] = "pair_conductance_s_tail_per_a";
    list_names[12] = "supply_current_a";
    list_names[13] = "supply_current_a_vdd_per_v";
    list_names[14] = "supply_current_a_temperature_per_c";
    list_names[15] = "supply_current_a_tail_per_a";
    list_names[16] = "pair_capacitance_code0_f";
    list_names[17] = "pair_capacitance_code0_f_vdd_per_v";
    list_names[18] = "pair_capacitance_code0_f_temperature_per_c";
    list_names[19] = "pair_conductance_code0_s";
    list_names[20] = "pair_conductance_code0_s_vdd_per_v";
    list_names[21] = "pair_conductance_code0_s_temperature_per_c";
    list_names[22] = "varactor_conductance_s";
    list_names[23] = "varactor_conductance_temperature_s_per_c";
  endtask

  function automatic int scalar_id(input string name);
    for (int index = 0; index < SCALARS; index++) if (scalar_names[index] == name) return index;
    return -1;
  endfunction

  function automatic int list_id(input string name);
    for (int index = 0; index < LISTS; index++) if (list_names[index] == name) return index;
    return -1;
  endfunction

  // Bank weight of a bit in units, as designed
  function automatic int weight(input int bit_index);
    case (bit_index)
      0: return 1;
      1: return 2;
      2: return 4;
      3: return 8;
      default: return 16;
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_space(input byte character);
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accept only a whole decimal number, so that a garbled value is never read by its prefix
  function automatic bit is_number(input string word);
    int index;
    int digits;
    index = 0;
    digits = 0;
    if (index < word.len() && (word[index] == "+" || word[index] == "-")) index++;
    while (index < word.len() && is_digit(word[index])) begin
      index++;
      digits++;
    end
    if (index < word.len() && word[index] == ".") begin
      index++;
      while (index < word.len() && is_digit(word[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (index < word.len() && (word[index] == "e" || word[index] == "E")) begin
      index++;
      digits = 0;
      if (index < word.len() && (word[index] == "+" || word[index] == "-")) index++;
      while (index < word.len() && is_digit(word[index])) begin
        index++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return index == word.len();
  endfunction

  task automatic fail(input int line, input string message);
    $fatal(1, "honlo_vco: %s line %0d: %s", path, line, message);
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) $fatal(1, "honlo_vco: %s: %s", path, message);
  endtask

  // Read the parameter file
  task automatic load();
    int file;
    int line_number;
    string line;
    string words [0:WORDS-1];
    int count;
    string text;
    real value;
    line_number = 0;

    if (!$value$plusargs("vco_parameters=%s", path)) $fatal(1, "honlo_vco: no +vco_parameters=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "honlo_vco: cannot open the parameter file %s", path);
    for (int index = 0; index < SCALARS; index++) scalar_seen[index] = 0;
    for (int index = 0; index < LISTS; index++) length[index] = 0;

    while ($fgets(line, file) > 0) begin
      int start;
      byte character;
      bit ending;
      int scalar_index;
      int list_index;
      line_number++;

      // Split the line into words up to a comment
      count = 0;
      start = -1;
      for (int index = 0; index <= line.len(); index++) begin
        character = (index < line.len()) ? line[index] : 8'h20;
        ending = is_space(character) || character == "#";
        if (!ending && start < 0) start = index;
        if (ending && start >= 0) begin
          if (count == WORDS) fail(line_number, "too many values");
          words[count] = line.substr(start, index - 1);
          count++;
          start = -1;
        end
        if (character == "#") break;
      end
      if (count == 0) continue;
      if (count < 2) fail(line_number, $sformatf("%s has no value", words[0]));

      // Store the values under the name
      scalar_index = scalar_id(words[0]);
      list_index = list_id(words[0]);
      if (scalar_index < 0 && list_index < 0) fail(line_number, $sformatf("unknown name %s", words[0]));
      if (scalar_index >= 0 && count != 2) fail(line_number, $sformatf("%s takes one value", words[0]));
      if ((scalar_index >= 0 && scalar_seen[scalar_index]) || (list_index >= 0 && length[list_index] > 0))
        fail(line_number, $sformatf("%s is given twice", words[0]));
      if (list_index >= 0 && count - 1 > LENGTH) fail(line_number, $sformatf("%s holds more than %0d values", words[0], LENGTH));
      for (int index = 1; index < count; index++) begin
        text = words[index];
        if (!is_number(text) || $sscanf(text, "%f", value) != 1) fail(line_number, $sformatf("%s is not a number", text));
        if (scalar_index >= 0) scalar[scalar_index] = value;
        else entry[list_index][index - 1] = value;
      end
      if (scalar_index >= 0) scalar_seen[scalar_index] = 1;
      else length[list_index] = count - 1;
    end
    $fclose(file);

    // Check that every name came and every value lies in its range
    for (int index = 0; index < SCALARS; index++) check(scalar_seen[index], $sformatf("%s is missing", scalar_names[index]));
    for (int index = 0; index < LISTS; index++) check(length[index] > 0, $sformatf("%s is missing", list_names[index]));
    for (int index = VARACTOR; index <= VARACTOR_TEMPERATURE; index++)
      check(length[index] == length[BIAS], "a varactor list differs in length from varactor_bias_v");
    for (int index = VARACTOR_LOSS; index <= VARACTOR_LOSS_TEMPERATURE; index++)
      check(length[index] == length[BIAS], "a varactor list differs in length from varactor_bias_v");
    for (int index = PAIR_CAPACITANCE; index < VARACTOR_LOSS; index++)
      check(length[index] == length[PAIR_AMPLITUDE], "a pair list differs in length from pair_amplitude_v");
    check(length[BIAS] >= 3 && length[PAIR_AMPLITUDE] >= 2, "the varactor or pair tables are too short");
    check(uniform(BIAS) && uniform(PAIR_AMPLITUDE), "varactor_bias_v and pair_amplitude_v must rise in equal steps");
    check(scalar[2] < scalar[0] && scalar[0] < scalar[3], "vdd_v must lie between vdd_min_v and vdd_max_v");
    check(scalar[4] < scalar[1] && scalar[1] < scalar[5], "temperature_c must lie between temperature_min_c and temperature_max_c");
    check(scalar[0] > 1.0 && scalar[0] < 2.5, "vdd_v is out of range");
    check(scalar[1] > -60.0 && scalar[1] < 150.0, "temperature_c is out of range");
    check(scalar[6] > 1e8 && scalar[6] < 1e10, "block_frequency_hz is out of range");
    check(scalar[47] > 1e8 && scalar[47] < 1e10 && scalar[48] > 1e8 && scalar[48] < 1e10, "a pair drive frequency is out of range");
    check(scalar[7] > 1e-10 && scalar[7] < 1e-7, "inductance_h is out of range");
    check(scalar[8] > 0.0 && scalar[8] < 100.0, "inductor_resistance_ohm is out of range");
    check(part_value(FIXED, 0) >= 0.0 && part_value(BANK_OFF, 0) >= 0.0, "a fixed or bank-off capacitance is negative");
    check(part_value(BANK_ON, 0) > part_value(BANK_OFF, 0), "the bank unit's on capacitance must exceed its off capacitance");
    check(part_value(GATE_COUPLING, 0) > 0.0, "gate_coupling_capacitance_f must be positive");
    for (int index = 0; index < length[BIAS]; index++)
      check(entry[VARACTOR][index] > 0.0 && entry[VARACTOR][index] < 1e-9, "a varactor capacitance is out of range");
    for (int index = 0; index < length[BIAS]; index++)
      check(entry[VARACTOR_LOSS][index] >= 0.0 && entry[VARACTOR_LOSS][index] < 1.0, "a varactor conductance is out of range");
    for (int index = 0; index < length[PAIR_AMPLITUDE]; index++)
      check(entry[PAIR_AMPLITUDE][index] > 0.0 && entry[PAIR_AMPLITUDE][index] < 5.0
            && entry[SUPPLY][index] > 0.0 && entry[SUPPLY][index] < 0.1, "a pair amplitude or supply current is out of range");
  endtask

  // Table numbers index short arrays
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic bit uniform(input int list);
    real step;
    step = entry[list][1] - entry[list][0];
    if (step <= 0.0) return 0;
    for (int index = 2; index < length[list]; index++)
      if (magnitude(entry[list][index] - entry[list][index - 1] - step) > 1e-6 * step) return 0;
    return 1;
  endfunction

  // Part of the tank at the working point; quantity 0 is capacitance, 1 conductance
  function automatic real part_value(input int part, input int quantity);
    int index;
    index = 11 + 6 * part + 3 * quantity;
    return scalar[index] + scalar[index + 1] * delta_vdd + scalar[index + 2] * delta_temperature;
  endfunction

  // Linear interpolation in a uniform table, held at its ends
  function automatic real interpolate(input int axis, input int list, input real at);
    real step;
    real position;
    int index;
    real share;
    step = entry[axis][1] - entry[axis][0];
    position = (at - entry[axis][0]) / step;
    if (position <= 0.0) return entry[list][0];
    if (position >= length[axis] - 1) return entry[list][length[axis] - 1];
    index = int'($floor(position));
    share = position - index;
    return entry[list][index] * (1.0 - share) + entry[list][index + 1] * share;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // Pair quantity at an amplitude with its supply, temperature and tail terms
  function automatic real pair_value(input int list, input real level);
    return interpolate(PAIR_AMPLITUDE, list, level) + interpolate(PAIR_AMPLITUDE, list + 1, level) * delta_vdd
           + interpolate(PAIR_AMPLITUDE, list + 2, level) * delta_temperature
           + interpolate(PAIR_AMPLITUDE, list + 3, level) * tail_current_shift;
  endfunction

  // Pairs between their driven values at codes 0 and 31, by the units that are on; quantity 0 is capacitance, 1 conductance
  // The ends differ by the harmonics that the tank returns, which grow as the bank's capacitance falls.
  function automatic real pairs(input int quantity, input int units, input real level);
    int list;
    real share;
    real low;
    list = PAIR_CODE0 + 3 * quantity;
    share = real'(units) / UNITS;
    low = interpolate(PAIR_AMPLITUDE, list, level) + interpolate(PAIR_AMPLITUDE, list + 1, level) * delta_vdd
          + interpolate(PAIR_AMPLITUDE, list + 2, level) * delta_temperature
          + interpolate(PAIR_AMPLITUDE, PAIR_CAPACITANCE + 4 * quantity + 3, level) * tail_current_shift;
    return share * pair_value(PAIR_CAPACITANCE + 4 * quantity, level) + (1.0 - share) * low;
  endfunction

  // Varactor table at a bias, its temperature list following it
  function automatic real varactor_table(input int list, input real bias);
    return interpolate(BIAS, list, bias) + interpolate(BIAS, list + 1, bias) * delta_temperature;
  endfunction

  // First-harmonic value of a varactor table whose gate swings about vss by a peak
  function automatic real varactor_large_signal(input int list, input real swing);
    real sum;
    real theta;
    sum = 0.0;
    for (int index = 0; index < points; index++) begin
      theta = (index + 0.5) * 2.0 * PI / points;
      sum += varactor_table(list, -vtune + swing * $cos(theta)) * 2.0 * $sin(theta) ** 2;
    end
    return sum / points;
  endfunction

  // First-harmonic loss of a varactor, from its G-V at the block frequency
  // The loss is the channel's series resistance charging the gate, so it is weighted like the
  // charging current and scaled with the square of the frequency.
  function automatic real varactor_loss(input real swing);
    return varactor_large_signal(VARACTOR_LOSS, swing) * (omega / (2.0 * PI * scalar[6])) ** 2;
  endfunction

  // Tank admittance of the gate network and varactors at a differential amplitude
  // The gate's mean sits exactly at vss, because its resistor to vss carries no mean current.
  task automatic gate_network(input real level, output real conductance, output real capacitance);
    real coupling_real;
    real coupling_imag;
    real load_real;
    real load_imag;
    real sum_real;
    real sum_imag;
    real ratio;
    real swing;
    real denominator;
    real product_real;
    real product_imag;
    coupling_real = part_value(GATE_COUPLING, 1);
    coupling_imag = omega * part_value(GATE_COUPLING, 0);
    swing = level / 2.0;
    for (int iteration = 0; iteration < gate_steps; iteration++) begin
      load_real = part_value(GATE_SHUNT, 1) + varactor_loss(swing) / 2.0;
      load_imag = omega * (part_value(GATE_SHUNT, 0) + varactor_large_signal(VARACTOR, swing) / 2.0);
      sum_real = coupling_real + load_real;
      sum_imag = coupling_imag + load_imag;
      ratio = $sqrt((coupling_real ** 2 + coupling_imag ** 2) / (sum_real ** 2 + sum_imag ** 2));
      swing = ratio * level / 2.0;
    end

    // Series coupling into the gate's load, plus the network's own shunt on the tank
    denominator = sum_real ** 2 + sum_imag ** 2;
    product_real = coupling_real * load_real - coupling_imag * load_imag;
    product_imag = coupling_real * load_imag + coupling_imag * load_real;
    conductance = part_value(GATE_TANK, 1) + (product_real * sum_real + product_imag * sum_imag) / denominator;
    capacitance = part_value(GATE_TANK, 0) + (product_imag * sum_real - product_real * sum_imag) / denominator / omega;
  endtask

  // Tank conductance and capacitance at an amplitude, the inductor's own loss included
  task automatic tank(input int units, input real level, output real conductance, output real capacitance);
    real gate_conductance;
    real gate_capacitance;
    real inductance;
    real resistance;
    inductance = scalar[7];
    resistance = scalar[8] + scalar[9] * delta_vdd + scalar[10] * delta_temperature;
    gate_network(level, gate_conductance, gate_capacitance);
    conductance = part_value(FIXED, 1) + units * part_value(BANK_ON, 1) + (UNITS - units) * part_value(BANK_OFF, 1)
                  + gate_conductance + pairs(1, units, level)
                  + resistance / (resistance ** 2 + (omega * inductance) ** 2);
    capacitance = part_value(FIXED, 0) + units * part_value(BANK_ON, 0) + (UNITS - units) * part_value(BANK_OFF, 0)
                  + gate_capacitance + pairs(0, units, level);
  endtask

  // Solve for the amplitude at which the tank's loss is met and for the lossy tank's resonance
  task automatic evaluate();
    int units;
    real inductance;
    real resistance;
    real low;
    real high;
    real level;
    real conductance;
    real capacitance;
    real square;
    units = 0;
    inductance = scalar[7];

    delta_vdd = vdd - scalar[0];
    delta_temperature = temperature - scalar[1];
    tail_current_shift = tail_shift;
    resistance = scalar[8] + scalar[9] * delta_vdd + scalar[10] * delta_temperature;
    if (vdd < scalar[2] || vdd > scalar[3])
      $fatal(1, "honlo_vco: vdd %0.3f V lies outside %0.3f to %0.3f V, the range of %s", vdd, scalar[2], scalar[3], path);
    if (temperature < scalar[4] || temperature > scalar[5])
      $fatal(1, "honlo_vco: temperature %0.1f C lies outside %0.1f to %0.1f C, the range of %s", temperature, scalar[4], scalar[5], path);
    if (magnitude(vtune - vdd / 2.0) > VTUNE_REACH) $fatal(1, "honlo_vco: vtune %0.3f V lies outside vdd/2 +- %0.2f V", vtune, VTUNE_REACH);
    for (int bit_index = 0; bit_index < 5; bit_index++) if (code[bit_index]) units += weight(bit_index);

    omega = 2.0 * PI * scalar[6];
    for (int outer = 0; outer < resonance_steps; outer++) begin
      // Bisect the amplitude within the pair table
      low = entry[PAIR_AMPLITUDE][0];
      high = entry[PAIR_AMPLITUDE][length[PAIR_AMPLITUDE] - 1];
      tank(units, low, conductance, capacitance);
      if (conductance > 0.0) $fatal(1, "honlo_vco: code %0d does not reach the smallest amplitude of %s", code, path);
      tank(units, high, conductance, capacitance);
      if (conductance < 0.0) $fatal(1, "honlo_vco: code %0d exceeds the largest amplitude of %s", code, path);
      for (int step = 0; step < bisections; step++) begin
        level = (low + high) / 2.0;
        tank(units, level, conductance, capacitance);
        if (conductance < 0.0) low = level;
        else high = level;
      end

      // Resonance of the tank with the inductor's series loss: omega0 sqrt(1 - 1/Q^2)
      square = 1.0 / (inductance * capacitance) - (resistance / inductance) ** 2;
      if (square <= 0.0) $fatal(1, "honlo_vco: the tank of code %0d does not resonate", code);
      omega = $sqrt(square);
    end

    frequency = omega / (2.0 * PI);
    amplitude = level;
    supply_current = pair_value(SUPPLY, level);
  endtask

  initial begin
    bisections = 30;
    resonance_steps = 6;
    gate_steps = 8;
    points = POINTS;
    name_tables();
    load();
    loaded = 1;
  end

  always begin
    wait (loaded);
    if (en) evaluate();
    else begin
      frequency = 0.0;
      amplitude = 0.0;
      supply_current = 0.0;
    end
    @(en, code, vtune, vdd, temperature);
  end
endmodule
