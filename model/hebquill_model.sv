// Real-number model of the Hebquill 1-1 cascade, advanced exactly from one clock edge to the next.
module hebquill_model;

  // LOOP, FROM THE PARAMETER FILE
  // Columns of B carried over one clock: the integral of e^(A t) B over T for each input, the same
  // over the late part (1 - alpha) T for the DACs, the state at T per coulomb of DAC1 edge charge,
  // and the series A^(k-1) e^(A (1 - alpha) T) B / k! that moves the late part with the edge.
  localparam GAMMA_INPUT = 0, GAMMA_OFFSET = 1, GAMMA_DAC1 = 2, GAMMA_DAC2 = 3;
  localparam LATE_DAC1 = 4, LATE_DAC2 = 5, CHARGE_STEP = 6;
  localparam SERIES_DAC1 = 7, SERIES_DAC2 = 12, SERIES_TERMS = 5;
  real phi [0:3][0:3];            // e^(A T)
  real column [0:16][0:3];
  real q1_offset;
  real threshold [0:3];
  real noise_fs, jitter_s;

  real edge_input [];
  real edge_charge_minus [];      // previous bit -1
  real edge_charge_plus [];       // previous bit +1
  real nonlinearity_x1 [];
  real nonlinearity_gain [];

  // CASE
  integer clocks, test_mode, burst_start, burst_clocks;
  integer noise_seed, jitter_seed;
  localparam integer NORMAL_SCALE = 1000000;   // $dist_normal draws integers
  real dc_fs, tone_fs, tone_cycles, burst_fs;

  // STATE: q1, o1, q2, o2 of the half circuit
  real state [0:3];
  real next [0:3];

  string parameter_file, bits_file, states_file;
  integer parameters, bits, states;
  integer n, i, j, k, count;
  integer thermometer [0:3];
  real x1, x2, y1, y2, y1_previous, y2_previous;
  real pin, u, shift, stretch, charge, gain, x1_mid, value;

  // STEP EQUATIONS, ONE ROW OF THE STATE EACH
  // The rows are written out because Icarus runs constant indices many times faster than loops.
`define ADVANCE(row) \
  next[row] = phi[row][0] * state[0] + phi[row][1] * state[1] + phi[row][2] * state[2] \
              + phi[row][3] * state[3] + column[GAMMA_INPUT][row] * u + column[GAMMA_OFFSET][row] \
              + column[GAMMA_DAC1][row] * y1_previous + column[GAMMA_DAC2][row] * y2_previous;

`define LATE(base, series, row) \
  (column[base][row] + stretch * (column[series][row] + stretch * (column[series + 1][row] \
   + stretch * (column[series + 2][row] + stretch * (column[series + 3][row] \
   + stretch * column[series + 4][row])))))

`define RETIME(row) \
  next[row] += `LATE(LATE_DAC1, SERIES_DAC1, row) * (y1 - y1_previous) \
               + `LATE(LATE_DAC2, SERIES_DAC2, row) * (y2 - y2_previous);

  // READING
  task automatic read_real(input string expected, output real value);
    string key;
    integer fields;
    fields = $fscanf(parameters, " %s %f", key, value);
    if (fields != 2 || key != expected)
      $fatal(1, "%s: expected %s, read '%s'", parameter_file, expected, key);
    if (value != value)
      $fatal(1, "%s: %s is not a number", parameter_file, expected);
  endtask

  task automatic read_integer(input string expected, output integer value);
    real number;
    read_real(expected, number);
    value = $rtoi(number);
    if (value != number)
      $fatal(1, "%s: %s must be a whole number", parameter_file, expected);
  endtask

  task read_column(input integer index, input string name);
    integer row;
    for (row = 0; row < 4; row++) begin
      read_real($sformatf("%s_%0d", name, row), value);
      column[index][row] = value;
    end
  endtask

  // TABLES
  function automatic real interpolate_edge(input real level, input real previous_bit);
    integer last, index;
    real fraction, low, high;
    last = edge_input.size() - 1;
    if (level <= edge_input[0]) index = 0;
    else if (level >= edge_input[last]) index = last - 1;
    else begin
      index = 0;
      while (edge_input[index + 1] < level) index++;
    end
    fraction = (level - edge_input[index]) / (edge_input[index + 1] - edge_input[index]);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    if (previous_bit > 0.0) begin
      low = edge_charge_plus[index];
      high = edge_charge_plus[index + 1];
    end else begin
      low = edge_charge_minus[index];
      high = edge_charge_minus[index + 1];
    end
    return low + fraction * (high - low);
  endfunction

  function automatic real integrator_gain(input real level);
    integer last, index;
    real fraction;
    last = nonlinearity_x1.size() - 1;
    if (level <= nonlinearity_x1[0]) return nonlinearity_gain[0];
    if (level >= nonlinearity_x1[last]) return nonlinearity_gain[last];
    index = 0;
    while (nonlinearity_x1[index + 1] < level) index++;
    fraction = (level - nonlinearity_x1[index]) / (nonlinearity_x1[index + 1] - nonlinearity_x1[index]);
    return nonlinearity_gain[index] + fraction * (nonlinearity_gain[index + 1] - nonlinearity_gain[index]);
  endfunction

  // INPUT AT THE PINS
  // The tone is taken as its mean over the clock, which is the charge that a continuous sine
  // delivers to an ideal integrator in that clock.
  function automatic real pin_level(input integer clock);
    real start, width;
    if (clock >= burst_start && clock < burst_start + burst_clocks) return burst_fs;
    if (tone_cycles == 0.0) return dc_fs;
    width = 2.0 * 3.14159265358979323846 * tone_cycles;
    start = width * clock;
    return dc_fs + tone_fs * ($cos(start) - $cos(start + width)) / width;
  endfunction

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "no +bits=FILE");
    if (!$value$plusargs("states=%s", states_file)) states_file = "";
    parameters = $fopen(parameter_file, "r");
    if (parameters == 0) $fatal(1, "cannot open %s", parameter_file);

    // LOOP MATRICES
    for (i = 0; i < 4; i++)
      for (j = 0; j < 4; j++)
      begin
        read_real($sformatf("phi_%0d_%0d", i, j), value);
        phi[i][j] = value;
      end
    read_column(GAMMA_INPUT, "gamma_input");
    read_column(GAMMA_OFFSET, "gamma_offset");
    read_column(GAMMA_DAC1, "gamma_dac1");
    read_column(GAMMA_DAC2, "gamma_dac2");
    read_column(LATE_DAC1, "late_dac1");
    read_column(LATE_DAC2, "late_dac2");
    read_column(CHARGE_STEP, "charge_step");
    for (k = 0; k < SERIES_TERMS; k++) begin
      read_column(SERIES_DAC1 + k, $sformatf("series_dac1_%0d", k + 1));
      read_column(SERIES_DAC2 + k, $sformatf("series_dac2_%0d", k + 1));
    end

    // QUANTIZERS, NOISE, JITTER
    read_real("q1_offset_v", q1_offset);
    for (i = 0; i < 4; i++) begin
      read_real($sformatf("flash_threshold_%0d", i), value);
      threshold[i] = value;
    end
    read_real("noise_fs_per_clock", noise_fs);
    read_real("jitter_s_rms", jitter_s);
    read_integer("noise_seed", noise_seed);
    read_integer("jitter_seed", jitter_seed);

    // DISTORTION TABLES
    read_integer("edge_points", count);
    edge_input = new[count];
    edge_charge_minus = new[count];
    edge_charge_plus = new[count];
    for (i = 0; i < count; i++) begin
      read_real($sformatf("edge_input_%0d", i), value);
      edge_input[i] = value;
    end
    for (i = 0; i < count; i++) begin
      read_real($sformatf("edge_charge_minus_%0d", i), value);
      edge_charge_minus[i] = value;
    end
    for (i = 0; i < count; i++) begin
      read_real($sformatf("edge_charge_plus_%0d", i), value);
      edge_charge_plus[i] = value;
    end
    read_integer("nonlinearity_points", count);
    nonlinearity_x1 = new[count];
    nonlinearity_gain = new[count];
    for (i = 0; i < count; i++) begin
      read_real($sformatf("nonlinearity_x1_%0d", i), value);
      nonlinearity_x1[i] = value;
    end
    for (i = 0; i < count; i++) begin
      read_real($sformatf("nonlinearity_gain_%0d", i), value);
      nonlinearity_gain[i] = value;
    end

    // CASE
    read_integer("clocks", clocks);
    read_integer("test_mode", test_mode);
    read_real("dc_fs", dc_fs);
    read_real("tone_fs", tone_fs);
    read_real("tone_cycles_per_clock", tone_cycles);
    read_integer("burst_start", burst_start);
    read_integer("burst_clocks", burst_clocks);
    read_real("burst_fs", burst_fs);
    $fclose(parameters);

    bits = $fopen(bits_file, "w");
    if (bits == 0) $fatal(1, "cannot write %s", bits_file);
    states = 0;
    if (states_file != "") begin
      states = $fopen(states_file, "w");
      if (states == 0) $fatal(1, "cannot write %s", states_file);
    end

    for (i = 0; i < 4; i++) state[i] = 0.0;
    y1_previous = -1.0;
    y2_previous = 0.0;

    for (n = 0; n < clocks; n++) begin
      // SAMPLING EDGE
      x1 = -2.0 * state[1];
      x2 = -2.0 * state[3];
      y1 = (x1 > q1_offset) ? 1.0 : -1.0;
      thermometer[0] = (x2 > threshold[0]) ? 1 : 0;
      thermometer[1] = (x2 > threshold[1]) ? 1 : 0;
      thermometer[2] = (x2 > threshold[2]) ? 1 : 0;
      thermometer[3] = (x2 > threshold[3]) ? 1 : 0;
      y2 = (thermometer[0] + thermometer[1] + thermometer[2] + thermometer[3]) / 2.0 - 1.0;
      $fwrite(bits, "%0d %0d %0d %0d %0d\n", (y1 > 0.0) ? 1 : 0,
              thermometer[3], thermometer[2], thermometer[1], thermometer[0]);

      // INPUT OVER THE CLOCK
      // In test mode the replica pair from VCM replaces the pins, so stage one sees zero input
      // through the same resistance and with the same noise.
      pin = pin_level(n);
      u = test_mode ? 0.0 : pin;
      u = u + noise_fs * $dist_normal(noise_seed, 0, NORMAL_SCALE) / NORMAL_SCALE;

      // RETIMED EDGE
      shift = jitter_s * $dist_normal(jitter_seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
      if (states != 0)
        $fwrite(states, "%.9e %.9e %.9e\n", x1, x2, shift);

      // OLD DAC LEVELS OVER THE WHOLE CLOCK
      `ADVANCE(0)
      `ADVANCE(1)
      `ADVANCE(2)
      `ADVANCE(3)

      // NEW DAC LEVELS FROM THE RETIMED EDGE
      // A late edge shortens the late part. The series in that shift is exact to double precision,
      // which the driver checks at seven sigma of the jitter.
      if (y1 != y1_previous || y2 != y2_previous) begin
        stretch = -shift;
        `RETIME(0)
        `RETIME(1)
        `RETIME(2)
        `RETIME(3)
      end

      // DAC1 EDGE CHARGE
      if (y1 != y1_previous) begin
        charge = interpolate_edge(test_mode ? 0.0 : pin, y1_previous);
        next[0] += column[CHARGE_STEP][0] * charge;
        next[1] += column[CHARGE_STEP][1] * charge;
        next[2] += column[CHARGE_STEP][2] * charge;
        next[3] += column[CHARGE_STEP][3] * charge;
      end

      // STAGE-ONE INTEGRATOR GAIN AGAINST X1
      // The stage-one step is scaled by the table's gain at the clock's mean x1.
      x1_mid = -(state[1] + next[1]);
      gain = integrator_gain(x1_mid);
      state[0] = state[0] + gain * (next[0] - state[0]);
      state[1] = state[1] + gain * (next[1] - state[1]);
      state[2] = next[2];
      state[3] = next[3];
      y1_previous = y1;
      y2_previous = y2;
    end

    $fclose(bits);
    if (states != 0) $fclose(states);
    $finish;
  end

endmodule
