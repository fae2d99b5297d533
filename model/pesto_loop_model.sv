// ---------------------------------------------------------------------------
// pesto_loop_model.sv: timed real-number model of pesto_loop
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

// TABLE is untyped because Icarus 13 cannot bind another parameter to a
// string parameter. An empty TABLE takes the path from +table.
module pesto_loop_model #(
  parameter        TABLE  = "",
  parameter int    SEED   = 0,
  parameter real   STEP_S = 1e-12
) (
  input  logic [4:0] trim_f,
  input  logic [3:0] trim_q,
  input  real        rf_in,
  output real        rf_out,
  output real        fc_hz,
  output real        q_factor,
  output real        gain_db,
  output logic       settled
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real PI        = 3.14159265358979323846;

  // ------------------------------------------------------------------------
  // Frequency DAC law, quarter cells per side
  // ------------------------------------------------------------------------

  int dac_start [8] = '{ 92, 121, 160, 214, 291, 397, 554, 797};
  int dac_f0    [8] = '{  7,   9,  12,  18,  24,  35,  53,  87};
  int dac_f1    [8] = '{ 14,  19,  26,  37,  51,  74, 114, 188};

  function automatic int quarters(input int code);
    int segment;
    segment = code >> 2;
    return dac_start[segment] + dac_f0[segment] * (code & 1) + dac_f1[segment] * ((code >> 1) & 1);
  endfunction

  // ------------------------------------------------------------------------
  // Table
  // ------------------------------------------------------------------------

  string table_path;
  bit    loaded = 1'b0;

  real temp_c, r_e_ohm, i_quarter_a, settle_s;
  real sigma_fc, sigma_tilt, sigma_gain_db;

  int n_f, n_q;
  int f_grid [32];
  int q_grid [16];

  real table_fc      [32][16];
  real table_q       [32][16];
  real table_gain_db [32][16];

  // interpolation coordinates
  real log_gm [32];
  real ln_fc  [32][16];
  real inv_q  [32][16];
  real ln_k   [32][16];

  // grid neighbours of every code
  int f_lower [32];
  int f_upper [32];
  int q_lower [16];
  int q_upper [16];

  real nominal_fc      [32][16];
  real nominal_q       [32][16];
  real nominal_gain_db [32][16];

  // Every number is read as a whole token, because %d stops quietly at a
  // decimal point and takes x or z as a digit.
  function automatic int read_int(input int fd, input string what);
    string  token, rest;
    integer value;
    if ($fscanf(fd, "%s", token) != 1)
      $fatal(1, "pesto_loop_model: %s: table ends before %s", table_path, what);
    if ($sscanf(token, "%d%s", value, rest) != 1 || $isunknown(value))
      $fatal(1, "pesto_loop_model: %s: %s is '%s', not an integer", table_path, what, token);
    return value;
  endfunction

  function automatic real read_real(input int fd, input string what);
    string token, rest;
    real   value;
    if ($fscanf(fd, "%s", token) != 1)
      $fatal(1, "pesto_loop_model: %s: table ends before %s", table_path, what);
    if ($sscanf(token, "%f%s", value, rest) != 1)
      $fatal(1, "pesto_loop_model: %s: %s is '%s', not a number", table_path, what, token);
    return value;
  endfunction

  task automatic read_grid(input int fd, input bit is_q);
    string name;
    int    count, last, code, previous;
    name  = is_q ? "Q codes" : "frequency codes";
    count = is_q ? n_q : n_f;
    last  = is_q ? 15 : 31;
    for (int i = 0; i < count; i++) begin
      code = read_int(fd, $sformatf("%s %0d", name, i));
      if (code < 0 || code > last)
        $fatal(1, "pesto_loop_model: %s: %s %0d is out of range 0..%0d", table_path, name, code, last);
      if (i > 0 && code <= previous)
        $fatal(1, "pesto_loop_model: %s: %s are not strictly ascending at %0d", table_path, name, code);
      if ((i == 0 && code != 0) || (i == count - 1 && code != last))
        $fatal(1, "pesto_loop_model: %s: %s must hold 0 and %0d", table_path, name, last);
      if (is_q) q_grid[i] = code;
      else      f_grid[i] = code;
      previous = code;
    end
  endtask

  task automatic load_table;
    int    fd;
    string token;

    fd = $fopen(table_path, "r");
    if (fd == 0)
      $fatal(1, "pesto_loop_model: %s: cannot open the table", table_path);

    // header
    temp_c      = read_real(fd, "temp_c");
    r_e_ohm     = read_real(fd, "r_e_ohm");
    i_quarter_a = read_real(fd, "i_quarter_a");
    settle_s    = read_real(fd, "settle_s");
    if (!(temp_c > -273.15))
      $fatal(1, "pesto_loop_model: %s: temperature %g C is not above absolute zero", table_path, temp_c);
    if (!(r_e_ohm >= 0.0))
      $fatal(1, "pesto_loop_model: %s: r_e_ohm %g is negative", table_path, r_e_ohm);
    if (!(i_quarter_a > 0.0))
      $fatal(1, "pesto_loop_model: %s: i_quarter_a %g is not positive", table_path, i_quarter_a);
    if (!(settle_s > 0.0))
      $fatal(1, "pesto_loop_model: %s: settle_s %g is not positive", table_path, settle_s);

    // code grid
    n_f = read_int(fd, "n_f");
    n_q = read_int(fd, "n_q");
    if (n_f < 2 || n_f > 32 || n_q < 2 || n_q > 16)
      $fatal(1, "pesto_loop_model: %s: grid size %0d x %0d is outside 2..32 x 2..16", table_path, n_f, n_q);
    read_grid(fd, 1'b0);
    read_grid(fd, 1'b1);

    // rows, frequency code major
    for (int i = 0; i < n_f; i++)
      for (int j = 0; j < n_q; j++) begin
        string row;
        row = $sformatf("row %0d", i * n_q + j + 1);
        if (read_int(fd, {row, " fcode"}) != f_grid[i] || read_int(fd, {row, " qcode"}) != q_grid[j])
          $fatal(1, "pesto_loop_model: %s: %s should hold codes %0d %0d", table_path, row, f_grid[i], q_grid[j]);
        table_fc[i][j]      = read_real(fd, {row, " fc_hz"});
        table_q[i][j]       = read_real(fd, {row, " q_factor"});
        table_gain_db[i][j] = read_real(fd, {row, " gain_db"});
        if (!(table_fc[i][j] > 0.0) || !(table_q[i][j] > 0.0))
          $fatal(1, "pesto_loop_model: %s: %s has fc %g and Q %g, both must be positive",
                 table_path, row, table_fc[i][j], table_q[i][j]);
      end

    // spread
    sigma_fc      = read_real(fd, "sigma_fc");
    sigma_tilt    = read_real(fd, "sigma_tilt");
    sigma_gain_db = read_real(fd, "sigma_gain_db");
    if (!(sigma_fc >= 0.0) || !(sigma_tilt >= 0.0) || !(sigma_gain_db >= 0.0))
      $fatal(1, "pesto_loop_model: %s: sigmas %g %g %g must not be negative",
             table_path, sigma_fc, sigma_tilt, sigma_gain_db);
    if ($fscanf(fd, "%s", token) == 1)
      $fatal(1, "pesto_loop_model: %s: unexpected '%s' after the sigmas", table_path, token);
    $fclose(fd);
  endtask

  // ------------------------------------------------------------------------
  // Static map
  // ------------------------------------------------------------------------

  function automatic real lerp(input real low, input real high, input real t);
    return low + t * (high - low);
  endfunction

  task automatic prepare;
    real thermal_voltage, current, fc, quality, gain;

    thermal_voltage = BOLTZMANN * (temp_c + 273.15) / CHARGE;
    for (int code = 0; code < 32; code++) begin
      current = i_quarter_a * quarters(code);
      log_gm[code] = $ln(current / (thermal_voltage + current * r_e_ohm));
    end

    for (int i = 0; i < n_f; i++)
      for (int j = 0; j < n_q; j++) begin
        ln_fc[i][j] = $ln(table_fc[i][j]);
        inv_q[i][j] = 1.0 / table_q[i][j];
        ln_k[i][j]  = table_gain_db[i][j] / 20.0 * $ln(10.0) - $ln(table_q[i][j]);
      end

    for (int code = 0; code < 32; code++) begin
      f_lower[code] = 0;
      while (f_lower[code] < n_f - 1 && f_grid[f_lower[code] + 1] <= code) f_lower[code]++;
      f_upper[code] = (f_grid[f_lower[code]] == code) ? f_lower[code] : f_lower[code] + 1;
    end
    for (int code = 0; code < 16; code++) begin
      q_lower[code] = 0;
      while (q_lower[code] < n_q - 1 && q_grid[q_lower[code] + 1] <= code) q_lower[code]++;
      q_upper[code] = (q_grid[q_lower[code]] == code) ? q_lower[code] : q_lower[code] + 1;
    end

    // Icarus crashes on task outputs bound to array words, hence the copies.
    for (int f = 0; f < 32; f++)
      for (int q = 0; q < 16; q++) begin
        interpolate(f, q, fc, quality, gain);
        nominal_fc[f][q]      = fc;
        nominal_q[f][q]       = quality;
        nominal_gain_db[f][q] = gain;
      end
  endtask

  task automatic interpolate(input int fcode, input int qcode, output real fc, output real q, output real gain);
    int  lo, hi, column;
    real t, u;
    real side_ln_fc [2];
    real side_inv_q [2];
    real side_ln_k  [2];

    lo = f_lower[fcode];
    hi = f_upper[fcode];

    // tabled pair
    if (lo == hi && q_lower[qcode] == q_upper[qcode]) begin
      fc   = table_fc[lo][q_lower[qcode]];
      q    = table_q[lo][q_lower[qcode]];
      gain = table_gain_db[lo][q_lower[qcode]];
      return;
    end

    // frequency direction, on ln G
    t = (lo == hi) ? 0.0 : (log_gm[fcode] - log_gm[f_grid[lo]]) / (log_gm[f_grid[hi]] - log_gm[f_grid[lo]]);
    for (int side = 0; side < 2; side++) begin
      column = side ? q_upper[qcode] : q_lower[qcode];
      side_ln_fc[side] = lerp(ln_fc[lo][column], ln_fc[hi][column], t);
      side_inv_q[side] = lerp(inv_q[lo][column], inv_q[hi][column], t);
      side_ln_k[side]  = lerp(ln_k[lo][column], ln_k[hi][column], t);
    end

    // Q direction, linear in the code
    u = (q_lower[qcode] == q_upper[qcode]) ? 0.0
        : real'(qcode - q_grid[q_lower[qcode]]) / (q_grid[q_upper[qcode]] - q_grid[q_lower[qcode]]);
    fc   = $exp(lerp(side_ln_fc[0], side_ln_fc[1], u));
    q    = 1.0 / lerp(side_inv_q[0], side_inv_q[1], u);
    gain = 20.0 * $log10($exp(lerp(side_ln_k[0], side_ln_k[1], u)) * q);
  endtask

  // ------------------------------------------------------------------------
  // Spread
  // ------------------------------------------------------------------------

  // The generator behind $dist_normal is a plain LCG, so neighbouring seeds
  // would give correlated first draws. Every seed is hashed first.
  function automatic real standard_normal(input int seed, input int stream);
    bit [31:0] hash;
    integer    state;
    hash = seed * 64 + stream;
    hash = hash ^ (hash >> 16);
    hash = hash * 32'h7feb352d;
    hash = hash ^ (hash >> 15);
    hash = hash * 32'h846ca68b;
    hash = hash ^ (hash >> 16);
    state = hash;
    return $dist_normal(state, 0, 1_000_000) / 1.0e6;
  endfunction

  // draws of the last seed asked for
  int  drawn_seed = -1;
  real z_fc, z_gain, z_tilt;

  // A seed moves every code by a common part and by a tilt that runs from
  // -1 at code 0 to +1 at code 31, as the mismatch runs show, so the tune
  // curve of a part stays monotonic.
  task automatic response(input int fcode, input int qcode, input int seed,
                          output real fc, output real q, output real gain);
    if (!loaded)
      $fatal(1, "pesto_loop_model: response called before the table was read");
    if (fcode < 0 || fcode > 31 || qcode < 0 || qcode > 15 || seed < 0)
      $fatal(1, "pesto_loop_model: no response for codes %0d %0d, seed %0d", fcode, qcode, seed);

    fc   = nominal_fc[fcode][qcode];
    q    = nominal_q[fcode][qcode];
    gain = nominal_gain_db[fcode][qcode];
    if (seed == 0) return;

    if (seed != drawn_seed) begin
      z_fc   = standard_normal(seed, 0);
      z_gain = standard_normal(seed, 1);
      z_tilt = standard_normal(seed, 2);
      drawn_seed = seed;
    end
    fc   = fc * (1.0 + sigma_fc * z_fc + sigma_tilt * z_tilt * (2.0 * fcode / 31.0 - 1.0));
    gain = gain + sigma_gain_db * z_gain;
  endtask

  // ------------------------------------------------------------------------
  // Bandpass, bilinear with prewarping at w0
  // ------------------------------------------------------------------------

  bit  running = 1'b0;
  real b0, a1, a2;
  real state1 = 0.0, state2 = 0.0;

  task automatic set_coefficients;
    real w, alpha, a0;
    w = 2.0 * PI * fc_hz * STEP_S;
    if (w >= PI)
      $fatal(1, "pesto_loop_model: fc %g Hz is above the Nyquist frequency of STEP_S %g s", fc_hz, STEP_S);
    alpha = $sin(w) / (2.0 * q_factor);
    a0    = 1.0 + alpha;
    b0    = 10.0 ** (gain_db / 20.0) * alpha / a0;
    a1    = -2.0 * $cos(w) / a0;
    a2    = (1.0 - alpha) / a0;
    running = 1'b1;
  endtask

  // b1 is zero and b2 is -b0
  initial begin
    real x, y;
    rf_out = 0.0;
    forever begin
      #(STEP_S * 1s);
      if (running) begin
        x      = rf_in;
        y      = b0 * x + state1;
        state1 = state2 - a1 * y;
        state2 = -b0 * x - a2 * y;
        rf_out = y;
      end else begin
        state1 = 0.0;
        state2 = 0.0;
        rf_out = 0.0;
      end
    end
  end

  // ------------------------------------------------------------------------
  // Code changes
  // ------------------------------------------------------------------------

  // $isunknown of a concatenation reports known pins as unknown in Icarus
  // 13, so each pin is tested on its own.
  function automatic bit pins_unknown;
    return $isunknown(trim_f) || $isunknown(trim_q);
  endfunction

  initial begin
    bit changed;

    settled = 1'b0;
    table_path = TABLE;
    if (table_path == "" && !$value$plusargs("table=%s", table_path))
      $fatal(1, "pesto_loop_model: no TABLE parameter and no +table=FILE");
    if (!(STEP_S > 0.0))
      $fatal(1, "pesto_loop_model: STEP_S %g is not positive", STEP_S);
    load_table();
    prepare();
    loaded = 1'b1;

    // Unknown trim pins give no number. The outputs and rf_out stay at 0
    // and settled stays low until both codes are known.
    forever begin
      settled = 1'b0;
      if (pins_unknown()) begin
        fc_hz    = 0.0;
        q_factor = 0.0;
        gain_db  = 0.0;
        running  = 1'b0;
        @(trim_f or trim_q);
      end else begin
        changed = 1'b0;
        fork
          #(settle_s * 1s);
          begin
            @(trim_f or trim_q);
            changed = 1'b1;
          end
        join_any
        disable fork;
        if (!changed) begin
          response(trim_f, trim_q, SEED, fc_hz, q_factor, gain_db);
          set_coefficients();
          settled = 1'b1;
          @(trim_f or trim_q);
        end
      end
    end
  end

endmodule
