// ---------------------------------------------------------------------------
// pesto_loop_sweep.sv: code sweep of the model over seeds
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module pesto_loop_sweep;

  logic [4:0] trim_f = '0;
  logic [3:0] trim_q = '0;
  real        rf_in  = 0.0;
  real        rf_out, fc_hz, q_factor, gain_db;
  logic       settled;

  // the model reads its table from +table
  pesto_loop_model model (
    .trim_f   (trim_f),
    .trim_q   (trim_q),
    .rf_in    (rf_in),
    .rf_out   (rf_out),
    .fc_hz    (fc_hz),
    .q_factor (q_factor),
    .gain_db  (gain_db),
    .settled  (settled)
  );

  string table_path, out_path, codes_path;
  int    n_pairs = 0;
  int    pair_f [512];
  int    pair_q [512];

  task automatic read_codes;
    int     fd, line_number;
    integer fcode, qcode;
    string  line, word;

    fd = $fopen(codes_path, "r");
    if (fd == 0)
      $fatal(1, "pesto_loop_sweep: %s: cannot open the codes file", codes_path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", word) != 1)
        continue;
      if ($sscanf(line, "%d %d %s", fcode, qcode, word) != 2 || $isunknown({fcode, qcode})
          || fcode < 0 || fcode > 31 || qcode < 0 || qcode > 15)
        $fatal(1, "pesto_loop_sweep: %s: line %0d is not a pair of codes: %s", codes_path, line_number, line);
      if (n_pairs == 512)
        $fatal(1, "pesto_loop_sweep: %s: more than 512 code pairs", codes_path);
      pair_f[n_pairs] = fcode;
      pair_q[n_pairs] = qcode;
      n_pairs++;
    end
    $fclose(fd);
    if (n_pairs == 0)
      $fatal(1, "pesto_loop_sweep: %s: no code pairs", codes_path);
  endtask

  initial begin
    int     fd, lines;
    integer seeds;
    string  seeds_text, rest;
    real    fc, q, gain;

    // arguments
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "pesto_loop_sweep: +table=FILE is missing");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "pesto_loop_sweep: +out=FILE is missing");
    if (!$value$plusargs("seeds=%s", seeds_text) || $sscanf(seeds_text, "%d%s", seeds, rest) != 1
        || $isunknown(seeds) || seeds < 1)
      $fatal(1, "pesto_loop_sweep: +seeds=N with a whole N of at least 1 is missing");

    if ($value$plusargs("codes=%s", codes_path))
      read_codes();
    else
      for (int f = 0; f < 32; f++)
        for (int q = 0; q < 16; q++) begin
          pair_f[n_pairs] = f;
          pair_q[n_pairs] = q;
          n_pairs++;
        end

    wait (model.loaded);

    fd = $fopen(out_path, "w");
    if (fd == 0)
      $fatal(1, "pesto_loop_sweep: %s: cannot write", out_path);

    // sweep
    lines = 0;
    for (int seed = 0; seed < seeds; seed++)
      for (int pair = 0; pair < n_pairs; pair++) begin
        model.response(pair_f[pair], pair_q[pair], seed, fc, q, gain);
        $fdisplay(fd, "%0d %0d %0d %.9e %.9e %.9e", seed, pair_f[pair], pair_q[pair], fc, q, gain);
        lines++;
      end
    $fdisplay(fd, "end %0d", lines);
    $fclose(fd);
    $finish;
  end

endmodule
