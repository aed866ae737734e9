// Honlo VCO real-number model

`timescale 1ns / 1fs

// Value of a table between the located entry and the next
`define HONLO_AT(table, index, share) (table[index] * (1.0 - (share)) + table[(index) + 1] * (share))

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
  localparam int LENGTH = 256;
  localparam int WORDS = LENGTH + 2;
  localparam int NAMES = 73;
  // The first names of the table take one value each
  localparam int SCALARS = 49;
  localparam int POINTS = 32;
  localparam int UNITS = 31;
  localparam real PI = 3.14159265358979;
  // Half the vtune port's range, with room for the benches' own steps
  localparam real VTUNE_REACH = 0.5;

  // Corner and the range of its slopes
  real corner_vdd;
  real corner_temperature;
  real vdd_min;
  real vdd_max;
  real temperature_min;
  real temperature_max;
  real block_frequency;
  real pair_frequency_code0;
  real pair_frequency_code31;

  // Inductor
  real inductance;
  real inductor_resistance;
  real inductor_resistance_per_vdd;
  real inductor_resistance_per_temperature;

  // Passive parts, differential, each with its supply and temperature slopes
  real fixed_capacitance, fixed_capacitance_per_vdd, fixed_capacitance_per_temperature;
  real fixed_conductance, fixed_conductance_per_vdd, fixed_conductance_per_temperature;
  real bank_on_capacitance, bank_on_capacitance_per_vdd, bank_on_capacitance_per_temperature;
  real bank_on_conductance, bank_on_conductance_per_vdd, bank_on_conductance_per_temperature;
  real bank_off_capacitance, bank_off_capacitance_per_vdd, bank_off_capacitance_per_temperature;
  real bank_off_conductance, bank_off_conductance_per_vdd, bank_off_conductance_per_temperature;
  real coupling_capacitance, coupling_capacitance_per_vdd, coupling_capacitance_per_temperature;
  real coupling_conductance, coupling_conductance_per_vdd, coupling_conductance_per_temperature;
  real shunt_capacitance, shunt_capacitance_per_vdd, shunt_capacitance_per_temperature;
  real shunt_conductance, shunt_conductance_per_vdd, shunt_conductance_per_temperature;
  real gate_tank_capacitance, gate_tank_capacitance_per_vdd, gate_tank_capacitance_per_temperature;
  real gate_tank_conductance, gate_tank_conductance_per_vdd, gate_tank_conductance_per_temperature;

  // Varactor C-V and G-V against gate-to-body bias, one device
  real varactor_bias [0:LENGTH-1];
  real varactor_capacitance [0:LENGTH-1];
  real varactor_capacitance_per_temperature [0:LENGTH-1];
  real varactor_conductance [0:LENGTH-1];
  real varactor_conductance_per_temperature [0:LENGTH-1];

  // Driven pairs against amplitude, at code 31 and at code 0
  real pair_amplitude [0:LENGTH-1];
  real pair_capacitance [0:LENGTH-1];
  real pair_capacitance_per_vdd [0:LENGTH-1];
  real pair_capacitance_per_temperature [0:LENGTH-1];
  real pair_capacitance_per_tail [0:LENGTH-1];
  real pair_conductance [0:LENGTH-1];
  real pair_conductance_per_vdd [0:LENGTH-1];
  real pair_conductance_per_temperature [0:LENGTH-1];
  real pair_conductance_per_tail [0:LENGTH-1];
  real supply [0:LENGTH-1];
  real supply_per_vdd [0:LENGTH-1];
  real supply_per_temperature [0:LENGTH-1];
  real supply_per_tail [0:LENGTH-1];
  real pair_capacitance_code0 [0:LENGTH-1];
  real pair_capacitance_code0_per_vdd [0:LENGTH-1];
  real pair_capacitance_code0_per_temperature [0:LENGTH-1];
  real pair_conductance_code0 [0:LENGTH-1];
  real pair_conductance_code0_per_vdd [0:LENGTH-1];
  real pair_conductance_code0_per_temperature [0:LENGTH-1];
  int  bias_points;
  int  amplitude_points;

  // Names of the file, and those given so far with their lengths
  string names [0:NAMES-1];
  int    name_count;
  string given [0:NAMES-1];
  int    given_length [0:NAMES-1];
  int    given_count;
  real   staged [0:LENGTH-1];
  bit    loaded = 0;
  string path = "";

  // Factor on the tank's L times C, applied to the inductance, for studies of the tank's spread
  real tank_scale = 1.0;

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

  task automatic add(input string name);
    names[name_count] = name;
    name_count++;
  endtask

  // Add the six names of a passive part
  task automatic add_part(input string part);
    add({part, "_capacitance_f"}); add({part, "_capacitance_f_vdd_per_v"}); add({part, "_capacitance_f_temperature_per_c"});
    add({part, "_conductance_s"}); add({part, "_conductance_s_vdd_per_v"}); add({part, "_conductance_s_temperature_per_c"});
  endtask

  // List every name of the file
  task automatic name_table();
    name_count = 0;
    add("vdd_v"); add("temperature_c"); add("vdd_min_v"); add("vdd_max_v"); add("temperature_min_c"); add("temperature_max_c");
    add("block_frequency_hz"); add("pair_frequency_code0_hz"); add("pair_frequency_code31_hz");
    add("inductance_h"); add("inductor_resistance_ohm"); add("inductor_resistance_vdd_ohm_per_v");
    add("inductor_resistance_temperature_ohm_per_c");
    add_part("fixed"); add_part("bank_unit_on"); add_part("bank_unit_off");
    add_part("gate_coupling"); add_part("gate_shunt"); add_part("gate_tank");
    add("varactor_bias_v"); add("varactor_capacitance_f"); add("varactor_capacitance_temperature_f_per_c");
    add("varactor_conductance_s"); add("varactor_conductance_temperature_s_per_c");
    add("pair_amplitude_v");
    add("pair_capacitance_f"); add("pair_capacitance_f_vdd_per_v"); add("pair_capacitance_f_temperature_per_c");
    add("pair_capacitance_f_tail_per_a");
    add("pair_conductance_s"); add("pair_conductance_s_vdd_per_v"); add("pair_conductance_s_temperature_per_c");
    add("pair_conductance_s_tail_per_a");
    add("supply_current_a"); add("supply_current_a_vdd_per_v"); add("supply_current_a_temperature_per_c");
    add("supply_current_a_tail_per_a");
    add("pair_capacitance_code0_f"); add("pair_capacitance_code0_f_vdd_per_v"); add("pair_capacitance_code0_f_temperature_per_c");
    add("pair_conductance_code0_s"); add("pair_conductance_code0_s_vdd_per_v"); add("pair_conductance_code0_s_temperature_per_c");
  endtask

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

  function automatic int name_index(input string name);
    for (int index = 0; index < name_count; index++) if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic int given_index(input string name);
    for (int index = 0; index < given_count; index++) if (given[index] == name) return index;
    return -1;
  endfunction

  // Table axes must rise in equal steps, because the model locates a point by division
  function automatic bit uniform_staged(input int count);
    real step;
    if (count < 2) return 0;
    step = staged[1] - staged[0];
    if (step <= 0.0) return 0;
    for (int index = 2; index < count; index++)
      if (magnitude(staged[index] - staged[index - 1] - step) > 1e-6 * step) return 0;
    return 1;
  endfunction

  `define HONLO_TAKE(table) for (int index = 0; index < count; index++) table[index] = staged[index]

  // Put one line's values under their name
  task automatic store(input int line, input string name, input int count);
    case (1'b1)
      name == "vdd_v": corner_vdd = staged[0];
      name == "temperature_c": corner_temperature = staged[0];
      name == "vdd_min_v": vdd_min = staged[0];
      name == "vdd_max_v": vdd_max = staged[0];
      name == "temperature_min_c": temperature_min = staged[0];
      name == "temperature_max_c": temperature_max = staged[0];
      name == "block_frequency_hz": block_frequency = staged[0];
      name == "pair_frequency_code0_hz": pair_frequency_code0 = staged[0];
      name == "pair_frequency_code31_hz": pair_frequency_code31 = staged[0];
      name == "inductance_h": inductance = staged[0];
      name == "inductor_resistance_ohm": inductor_resistance = staged[0];
      name == "inductor_resistance_vdd_ohm_per_v": inductor_resistance_per_vdd = staged[0];
      name == "inductor_resistance_temperature_ohm_per_c": inductor_resistance_per_temperature = staged[0];
      name == "fixed_capacitance_f": fixed_capacitance = staged[0];
      name == "fixed_capacitance_f_vdd_per_v": fixed_capacitance_per_vdd = staged[0];
      name == "fixed_capacitance_f_temperature_per_c": fixed_capacitance_per_temperature = staged[0];
      name == "fixed_conductance_s": fixed_conductance = staged[0];
      name == "fixed_conductance_s_vdd_per_v": fixed_conductance_per_vdd = staged[0];
      name == "fixed_conductance_s_temperature_per_c": fixed_conductance_per_temperature = staged[0];
      name == "bank_unit_on_capacitance_f": bank_on_capacitance = staged[0];
      name == "bank_unit_on_capacitance_f_vdd_per_v": bank_on_capacitance_per_vdd = staged[0];
      name == "bank_unit_on_capacitance_f_temperature_per_c": bank_on_capacitance_per_temperature = staged[0];
      name == "bank_unit_on_conductance_s": bank_on_conductance = staged[0];
      name == "bank_unit_on_conductance_s_vdd_per_v": bank_on_conductance_per_vdd = staged[0];
      name == "bank_unit_on_conductance_s_temperature_per_c": bank_on_conductance_per_temperature = staged[0];
      name == "bank_unit_off_capacitance_f": bank_off_capacitance = staged[0];
      name == "bank_unit_off_capacitance_f_vdd_per_v": bank_off_capacitance_per_vdd = staged[0];
      name == "bank_unit_off_capacitance_f_temperature_per_c": bank_off_capacitance_per_temperature = staged[0];
      name == "bank_unit_off_conductance_s": bank_off_conductance = staged[0];
      name == "bank_unit_off_conductance_s_vdd_per_v": bank_off_conductance_per_vdd = staged[0];
      name == "bank_unit_off_conductance_s_temperature_per_c": bank_off_conductance_per_temperature = staged[0];
      name == "gate_coupling_capacitance_f": coupling_capacitance = staged[0];
      name == "gate_coupling_capacitance_f_vdd_per_v": coupling_capacitance_per_vdd = staged[0];
      name == "gate_coupling_capacitance_f_temperature_per_c": coupling_capacitance_per_temperature = staged[0];
      name == "gate_coupling_conductance_s": coupling_conductance = staged[0];
      name == "gate_coupling_conductance_s_vdd_per_v": coupling_conductance_per_vdd = staged[0];
      name == "gate_coupling_conductance_s_temperature_per_c": coupling_conductance_per_temperature = staged[0];
      name == "gate_shunt_capacitance_f": shunt_capacitance = staged[0];
      name == "gate_shunt_capacitance_f_vdd_per_v": shunt_capacitance_per_vdd = staged[0];
      name == "gate_shunt_capacitance_f_temperature_per_c": shunt_capacitance_per_temperature = staged[0];
      name == "gate_shunt_conductance_s": shunt_conductance = staged[0];
      name == "gate_shunt_conductance_s_vdd_per_v": shunt_conductance_per_vdd = staged[0];
      name == "gate_shunt_conductance_s_temperature_per_c": shunt_conductance_per_temperature = staged[0];
      name == "gate_tank_capacitance_f": gate_tank_capacitance = staged[0];
      name == "gate_tank_capacitance_f_vdd_per_v": gate_tank_capacitance_per_vdd = staged[0];
      name == "gate_tank_capacitance_f_temperature_per_c": gate_tank_capacitance_per_temperature = staged[0];
      name == "gate_tank_conductance_s": gate_tank_conductance = staged[0];
      name == "gate_tank_conductance_s_vdd_per_v": gate_tank_conductance_per_vdd = staged[0];
      name == "gate_tank_conductance_s_temperature_per_c": gate_tank_conductance_per_temperature = staged[0];
      name == "varactor_bias_v": begin
        if (!uniform_staged(count)) fail(line, "varactor_bias_v must rise in equal steps");
        `HONLO_TAKE(varactor_bias);
        bias_points = count;
      end
      name == "varactor_capacitance_f": `HONLO_TAKE(varactor_capacitance);
      name == "varactor_capacitance_temperature_f_per_c": `HONLO_TAKE(varactor_capacitance_per_temperature);
      name == "varactor_conductance_s": `HONLO_TAKE(varactor_conductance);
      name == "varactor_conductance_temperature_s_per_c": `HONLO_TAKE(varactor_conductance_per_temperature);
      name == "pair_amplitude_v": begin
        if (!uniform_staged(count)) fail(line, "pair_amplitude_v must rise in equal steps");
        `HONLO_TAKE(pair_amplitude);
        amplitude_points = count;
      end
      name == "pair_capacitance_f": `HONLO_TAKE(pair_capacitance);
      name == "pair_capacitance_f_vdd_per_v": `HONLO_TAKE(pair_capacitance_per_vdd);
      name == "pair_capacitance_f_temperature_per_c": `HONLO_TAKE(pair_capacitance_per_temperature);
      name == "pair_capacitance_f_tail_per_a": `HONLO_TAKE(pair_capacitance_per_tail);
      name == "pair_conductance_s": `HONLO_TAKE(pair_conductance);
      name == "pair_conductance_s_vdd_per_v": `HONLO_TAKE(pair_conductance_per_vdd);
      name == "pair_conductance_s_temperature_per_c": `HONLO_TAKE(pair_conductance_per_temperature);
      name == "pair_conductance_s_tail_per_a": `HONLO_TAKE(pair_conductance_per_tail);
      name == "supply_current_a": `HONLO_TAKE(supply);
      name == "supply_current_a_vdd_per_v": `HONLO_TAKE(supply_per_vdd);
      name == "supply_current_a_temperature_per_c": `HONLO_TAKE(supply_per_temperature);
      name == "supply_current_a_tail_per_a": `HONLO_TAKE(supply_per_tail);
      name == "pair_capacitance_code0_f": `HONLO_TAKE(pair_capacitance_code0);
      name == "pair_capacitance_code0_f_vdd_per_v": `HONLO_TAKE(pair_capacitance_code0_per_vdd);
      name == "pair_capacitance_code0_f_temperature_per_c": `HONLO_TAKE(pair_capacitance_code0_per_temperature);
      name == "pair_conductance_code0_s": `HONLO_TAKE(pair_conductance_code0);
      name == "pair_conductance_code0_s_vdd_per_v": `HONLO_TAKE(pair_conductance_code0_per_vdd);
      name == "pair_conductance_code0_s_temperature_per_c": `HONLO_TAKE(pair_conductance_code0_per_temperature);
      default: fail(line, $sformatf("the model has no place for %s", name));
    endcase
  endtask

  `undef HONLO_TAKE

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
    given_count = 0;

    if (!$value$plusargs("vco_parameters=%s", path)) $fatal(1, "honlo_vco: no +vco_parameters=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "honlo_vco: cannot open the parameter file %s", path);

    while ($fgets(line, file) > 0) begin
      int start;
      byte character;
      bit ending;
      int known;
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

      // Check the name and its values
      known = name_index(words[0]);
      if (known < 0) fail(line_number, $sformatf("unknown name %s", words[0]));
      if (given_index(words[0]) >= 0) fail(line_number, $sformatf("%s is given twice", words[0]));
      if (known < SCALARS && count != 2) fail(line_number, $sformatf("%s takes one value", words[0]));
      if (count - 1 > LENGTH) fail(line_number, $sformatf("%s holds more than %0d values", words[0], LENGTH));
      for (int index = 1; index < count; index++) begin
        text = words[index];
        if (!is_number(text) || $sscanf(text, "%f", value) != 1) fail(line_number, $sformatf("%s is not a number", text));
        staged[index - 1] = value;
      end

      // Keep the values under their name
      store(line_number, words[0], count - 1);
      given[given_count] = words[0];
      given_length[given_count] = count - 1;
      given_count++;
    end
    $fclose(file);

    // Check that every name came and every list has its axis's length
    for (int index = 0; index < name_count; index++) check(given_index(names[index]) >= 0, $sformatf("%s is missing", names[index]));
    for (int index = 0; index < given_count; index++) begin
      string name;
      name = given[index];
      if (name_index(name) < SCALARS) continue;
      if (name.substr(0, 8) == "varactor_")
        check(given_length[index] == bias_points, $sformatf("%s differs in length from varactor_bias_v", name));
      else
        check(given_length[index] == amplitude_points, $sformatf("%s differs in length from pair_amplitude_v", name));
    end

    // Check that every value lies in its range
    check(bias_points >= 3 && amplitude_points >= 2, "the varactor or pair tables are too short");
    check(vdd_min < corner_vdd && corner_vdd < vdd_max, "vdd_v must lie between vdd_min_v and vdd_max_v");
    check(temperature_min < corner_temperature && corner_temperature < temperature_max,
          "temperature_c must lie between temperature_min_c and temperature_max_c");
    check(corner_vdd > 1.0 && corner_vdd < 2.5, "vdd_v is out of range");
    check(corner_temperature > -60.0 && corner_temperature < 150.0, "temperature_c is out of range");
    check(block_frequency > 1e8 && block_frequency < 1e10, "block_frequency_hz is out of range");
    check(pair_frequency_code0 > 1e8 && pair_frequency_code0 < 1e10 && pair_frequency_code31 > 1e8 && pair_frequency_code31 < 1e10,
          "a pair drive frequency is out of range");
    check(inductance > 1e-10 && inductance < 1e-7, "inductance_h is out of range");
    check(inductor_resistance > 0.0 && inductor_resistance < 100.0, "inductor_resistance_ohm is out of range");
    check(fixed_capacitance >= 0.0 && bank_off_capacitance >= 0.0, "a fixed or bank-off capacitance is negative");
    check(bank_on_capacitance > bank_off_capacitance, "the bank unit's on capacitance must exceed its off capacitance");
    check(coupling_capacitance > 0.0, "gate_coupling_capacitance_f must be positive");
    for (int index = 0; index < bias_points; index++) begin
      check(varactor_capacitance[index] > 0.0 && varactor_capacitance[index] < 1e-9, "a varactor capacitance is out of range");
      check(varactor_conductance[index] >= 0.0 && varactor_conductance[index] < 1.0, "a varactor conductance is out of range");
    end
    for (int index = 0; index < amplitude_points; index++)
      check(pair_amplitude[index] > 0.0 && pair_amplitude[index] < 5.0 && supply[index] > 0.0 && supply[index] < 0.1,
            "a pair amplitude or supply current is out of range");
  endtask

  // Passive parts at the working point
  real tank_inductance;
  real resistance;
  real fixed_c, fixed_g;
  real bank_on_c, bank_on_g;
  real bank_off_c, bank_off_g;
  real coupling_c, coupling_g;
  real shunt_c, shunt_g;
  real gate_tank_c, gate_tank_g;

  function automatic real at_working_point(input real value, input real per_vdd, input real per_temperature);
    return value + per_vdd * delta_vdd + per_temperature * delta_temperature;
  endfunction

  // Move every passive part to the working point's supply and temperature
  task automatic passive_parts();
    tank_inductance = inductance * tank_scale;
    resistance = at_working_point(inductor_resistance, inductor_resistance_per_vdd, inductor_resistance_per_temperature);
    fixed_c = at_working_point(fixed_capacitance, fixed_capacitance_per_vdd, fixed_capacitance_per_temperature);
    fixed_g = at_working_point(fixed_conductance, fixed_conductance_per_vdd, fixed_conductance_per_temperature);
    bank_on_c = at_working_point(bank_on_capacitance, bank_on_capacitance_per_vdd, bank_on_capacitance_per_temperature);
    bank_on_g = at_working_point(bank_on_conductance, bank_on_conductance_per_vdd, bank_on_conductance_per_temperature);
    bank_off_c = at_working_point(bank_off_capacitance, bank_off_capacitance_per_vdd, bank_off_capacitance_per_temperature);
    bank_off_g = at_working_point(bank_off_conductance, bank_off_conductance_per_vdd, bank_off_conductance_per_temperature);
    coupling_c = at_working_point(coupling_capacitance, coupling_capacitance_per_vdd, coupling_capacitance_per_temperature);
    coupling_g = at_working_point(coupling_conductance, coupling_conductance_per_vdd, coupling_conductance_per_temperature);
    shunt_c = at_working_point(shunt_capacitance, shunt_capacitance_per_vdd, shunt_capacitance_per_temperature);
    shunt_g = at_working_point(shunt_conductance, shunt_conductance_per_vdd, shunt_conductance_per_temperature);
    gate_tank_c = at_working_point(gate_tank_capacitance, gate_tank_capacitance_per_vdd, gate_tank_capacitance_per_temperature);
    gate_tank_g = at_working_point(gate_tank_conductance, gate_tank_conductance_per_vdd, gate_tank_conductance_per_temperature);
  endtask

  // Locate a point in a uniform table, held at its ends
  task automatic locate(input real first, input real second, input int count, input real at, output int index, output real share);
    real position;
    position = (at - first) / (second - first);
    if (position <= 0.0) begin
      index = 0;
      share = 0.0;
    end else if (position >= count - 1) begin
      index = count - 2;
      share = 1.0;
    end else begin
      index = int'($floor(position));
      share = position - index;
    end
  endtask

  // Pairs at an amplitude, between their driven values at codes 0 and 31 by the units that are on
  // The ends differ by the harmonics that the tank returns, which grow as the bank's capacitance falls.
  task automatic pairs(input int units, input real level, output real conductance, output real capacitance);
    real share;
    real capacitance_31;
    real capacitance_0;
    real conductance_31;
    real conductance_0;
    int  index;
    real part;
    locate(pair_amplitude[0], pair_amplitude[1], amplitude_points, level, index, part);
    capacitance_31 = `HONLO_AT(pair_capacitance, index, part) + `HONLO_AT(pair_capacitance_per_vdd, index, part) * delta_vdd
                     + `HONLO_AT(pair_capacitance_per_temperature, index, part) * delta_temperature
                     + `HONLO_AT(pair_capacitance_per_tail, index, part) * tail_current_shift;
    conductance_31 = `HONLO_AT(pair_conductance, index, part) + `HONLO_AT(pair_conductance_per_vdd, index, part) * delta_vdd
                     + `HONLO_AT(pair_conductance_per_temperature, index, part) * delta_temperature
                     + `HONLO_AT(pair_conductance_per_tail, index, part) * tail_current_shift;
    capacitance_0 = `HONLO_AT(pair_capacitance_code0, index, part) + `HONLO_AT(pair_capacitance_code0_per_vdd, index, part) * delta_vdd
                    + `HONLO_AT(pair_capacitance_code0_per_temperature, index, part) * delta_temperature
                    + `HONLO_AT(pair_capacitance_per_tail, index, part) * tail_current_shift;
    conductance_0 = `HONLO_AT(pair_conductance_code0, index, part) + `HONLO_AT(pair_conductance_code0_per_vdd, index, part) * delta_vdd
                    + `HONLO_AT(pair_conductance_code0_per_temperature, index, part) * delta_temperature
                    + `HONLO_AT(pair_conductance_per_tail, index, part) * tail_current_shift;
    share = real'(units) / UNITS;
    capacitance = share * capacitance_31 + (1.0 - share) * capacitance_0;
    conductance = share * conductance_31 + (1.0 - share) * conductance_0;
  endtask

  // Supply current of the core at an amplitude
  task automatic core_current(input real level, output real current);
    int  index;
    real part;
    locate(pair_amplitude[0], pair_amplitude[1], amplitude_points, level, index, part);
    current = `HONLO_AT(supply, index, part) + `HONLO_AT(supply_per_vdd, index, part) * delta_vdd
              + `HONLO_AT(supply_per_temperature, index, part) * delta_temperature
              + `HONLO_AT(supply_per_tail, index, part) * tail_current_shift;
  endtask

  // First-harmonic capacitance and loss of one varactor whose gate swings about vss by a peak
  // (1/pi) integral of C(swing cos(theta) - vtune) sin^2(theta) over a cycle, and the same for G. The loss is the
  // channel's series resistance charging the gate, so it is weighted like C and scaled with the square of the frequency.
  task automatic varactor(input real swing, output real capacitance, output real conductance);
    real theta;
    real bias;
    real capacitance_sum;
    real conductance_sum;
    int  index;
    real part;
    capacitance_sum = 0.0;
    conductance_sum = 0.0;
    for (int step = 0; step < points; step++) begin
      theta = (step + 0.5) * 2.0 * PI / points;
      bias = -vtune + swing * $cos(theta);
      locate(varactor_bias[0], varactor_bias[1], bias_points, bias, index, part);
      capacitance_sum += (`HONLO_AT(varactor_capacitance, index, part)
                          + `HONLO_AT(varactor_capacitance_per_temperature, index, part) * delta_temperature) * 2.0 * $sin(theta) ** 2;
      conductance_sum += (`HONLO_AT(varactor_conductance, index, part)
                          + `HONLO_AT(varactor_conductance_per_temperature, index, part) * delta_temperature) * 2.0 * $sin(theta) ** 2;
    end
    capacitance = capacitance_sum / points;
    conductance = conductance_sum / points * (omega / (2.0 * PI * block_frequency)) ** 2;
  endtask

  // Tank admittance of the gate network and varactors at a differential amplitude
  // The coupling capacitor feeds a load of the shunt and half a varactor, found with the gate's own swing.
  // The gate's mean sits exactly at vss, because its resistor to vss carries no mean current.
  task automatic gate_network(input real level, output real conductance, output real capacitance);
    real coupling_real;
    real coupling_imag;
    real load_real;
    real load_imag;
    real sum_real;
    real sum_imag;
    real swing;
    real varactor_c;
    real varactor_g;
    real denominator;
    real product_real;
    real product_imag;
    coupling_real = coupling_g;
    coupling_imag = omega * coupling_c;
    swing = level / 2.0;
    for (int iteration = 0; iteration < gate_steps; iteration++) begin
      varactor(swing, varactor_c, varactor_g);
      load_real = shunt_g + varactor_g / 2.0;
      load_imag = omega * (shunt_c + varactor_c / 2.0);
      sum_real = coupling_real + load_real;
      sum_imag = coupling_imag + load_imag;
      swing = $sqrt((coupling_real ** 2 + coupling_imag ** 2) / (sum_real ** 2 + sum_imag ** 2)) * level / 2.0;
    end

    // Coupling in series with the load, Y = Yc Yl / (Yc + Yl), plus the network's own shunt on the tank
    denominator = sum_real ** 2 + sum_imag ** 2;
    product_real = coupling_real * load_real - coupling_imag * load_imag;
    product_imag = coupling_real * load_imag + coupling_imag * load_real;
    conductance = gate_tank_g + (product_real * sum_real + product_imag * sum_imag) / denominator;
    capacitance = gate_tank_c + (product_imag * sum_real - product_real * sum_imag) / denominator / omega;
  endtask

  // Tank conductance and capacitance at an amplitude, the inductor's own loss r/(r^2 + w^2 L^2) included
  task automatic tank(input int units, input real level, output real conductance, output real capacitance);
    real gate_conductance;
    real gate_capacitance;
    real pair_g;
    real pair_c;
    gate_network(level, gate_conductance, gate_capacitance);
    pairs(units, level, pair_g, pair_c);
    conductance = fixed_g + units * bank_on_g + (UNITS - units) * bank_off_g + gate_conductance + pair_g
                  + resistance / (resistance ** 2 + (omega * tank_inductance) ** 2);
    capacitance = fixed_c + units * bank_on_c + (UNITS - units) * bank_off_c + gate_capacitance + pair_c;
  endtask

  // Solve for the amplitude at which the pairs meet the tank's loss, and for the lossy tank's resonance
  task automatic evaluate();
    int units;
    real low;
    real high;
    real level;
    real conductance;
    real capacitance;
    real square;
    units = 0;

    delta_vdd = vdd - corner_vdd;
    delta_temperature = temperature - corner_temperature;
    tail_current_shift = tail_shift;
    if (vdd < vdd_min || vdd > vdd_max)
      $fatal(1, "honlo_vco: vdd %0.3f V lies outside %0.3f to %0.3f V, the range of %s", vdd, vdd_min, vdd_max, path);
    if (temperature < temperature_min || temperature > temperature_max)
      $fatal(1, "honlo_vco: temperature %0.1f C lies outside %0.1f to %0.1f C, the range of %s", temperature, temperature_min,
             temperature_max, path);
    if (magnitude(vtune - vdd / 2.0) > VTUNE_REACH) $fatal(1, "honlo_vco: vtune %0.3f V lies outside vdd/2 +- %0.2f V", vtune, VTUNE_REACH);
    for (int bit_index = 0; bit_index < 5; bit_index++) if (code[bit_index]) units += weight(bit_index);
    passive_parts();

    omega = 2.0 * PI * block_frequency;
    for (int outer = 0; outer < resonance_steps; outer++) begin
      // Bisect the amplitude within the pair table
      low = pair_amplitude[0];
      high = pair_amplitude[amplitude_points - 1];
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

      // Resonance of the tank with the inductor's series loss, w^2 = 1/(LC) - (r/L)^2
      square = 1.0 / (tank_inductance * capacitance) - (resistance / tank_inductance) ** 2;
      if (square <= 0.0) $fatal(1, "honlo_vco: the tank of code %0d does not resonate", code);
      omega = $sqrt(square);
    end

    frequency = omega / (2.0 * PI);
    amplitude = level;
    core_current(level, supply_current);
  endtask

  initial begin
    bisections = 30;
    resonance_steps = 6;
    gate_steps = 8;
    points = POINTS;
    name_table();
    load();
    if ($value$plusargs("tank_scale=%f", tank_scale) && !(tank_scale > 0.5 && tank_scale < 2.0))
      $fatal(1, "honlo_vco: +tank_scale=%0g lies outside 0.5 to 2", tank_scale);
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

`undef HONLO_AT
