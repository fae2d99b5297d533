// ---------------------------------------------------------------------------
// pesto_loop_model_tb.sv: self-checking testbench of the model
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module pesto_loop_model_tb #(
  parameter string TABLE_PATH = "tests/cases/model_table_synthetic.txt"
);

  localparam real PI       = 3.14159265358979323846;
  localparam real SETTLE_S = 150e-9;

  logic [4:0] trim_f = 5'd16;
  logic [3:0] trim_q = 4'd8;
  real        rf_in  = 0.0;

  real  rf_out, fc_hz, q_factor, gain_db;
  logic settled;
  real  spread_rf_out, spread_fc_hz, spread_q_factor, spread_gain_db;
  logic spread_settled;

  pesto_loop_model #(.TABLE(TABLE_PATH)) dut (
    .trim_f   (trim_f),
    .trim_q   (trim_q),
    .rf_in    (rf_in),
    .rf_out   (rf_out),
    .fc_hz    (fc_hz),
    .q_factor (q_factor),
    .gain_db  (gain_db),
    .settled  (settled)
  );

  // a coarse step keeps the second filter cheap
  pesto_loop_model #(.TABLE(TABLE_PATH), .SEED(3), .STEP_S(20e-12)) spread (
    .trim_f   (trim_f),
    .trim_q   (trim_q),
    .rf_in    (0.0),
    .rf_out   (spread_rf_out),
    .fc_hz    (spread_fc_hz),
    .q_factor (spread_q_factor),
    .gain_db  (spread_gain_db),
    .settled  (spread_settled)
  );

  // ------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok)
      $display("PASS %s", what);
    else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic bit close(input real got, input real want, input real tolerance);
    real error;
    error = (got - want) / want;
    return error < tolerance && error > -tolerance;
  endfunction

  function automatic bit between(input real low, input real value, input real high);
    return (value > low && value < high) || (value > high && value < low);
  endfunction

  task automatic check_settle(input bit expected, input string when);
    check(settled === expected, $sformatf("settled is %b %s (%.1f ns)", expected, when, $realtime / 1e3));
  endtask

  // Drives a unit sine at half-step offsets, so that the model never samples
  // rf_in in the step it changes, and returns the peak of rf_out over the
  // last steps.
  task automatic drive_sine(input real frequency, input int steps, input int measured, output real peak);
    peak = 0.0;
    #0.5;
    for (int k = 0; k < steps; k++) begin
      rf_in = $sin(2.0 * PI * frequency * $realtime * 1e-12);
      #1;
      if (k >= steps - measured) begin
        if (rf_out > peak)  peak = rf_out;
        if (-rf_out > peak) peak = -rf_out;
      end
    end
    rf_in = 0.0;
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  initial begin
    real fc, q, gain, fc_low, q_low, gain_low, fc_high, q_high, gain_high;
    real fc_nominal, q_nominal, gain_nominal, fc_seed, q_seed, gain_seed;
    real peak, gain_lin, ratio, expected;
    bit  quiet;

    // settle from time zero
    #149ns;
    check_settle(1'b0, "before settle_s from time zero");
    check(fc_hz == 0.0 && q_factor == 0.0 && gain_db == 0.0, "outputs are 0 before the first settle");
    #2ns;
    check_settle(1'b1, "after settle_s from time zero");
    dut.response(16, 8, 0, fc, q, gain);
    check(fc_hz == fc && q_factor == q && gain_db == gain, "outputs take the initial code's values");

    // tabled pair through the pins
    #49ns;
    trim_f = 5'd10;
    trim_q = 4'd5;
    #149ns;
    check_settle(1'b0, "before settle_s after a change");
    check(fc_hz == fc, "outputs hold the old code's values while settling");
    #2ns;
    check_settle(1'b1, "after settle_s after a change");
    check(fc_hz == 5.677026e9 && q_factor == 2.02607 && gain_db == 10.8183,
          $sformatf("codes 10 5 give the table entry (%.6e %.5f %.4f)", fc_hz, q_factor, gain_db));

    // tabled corners
    dut.response(0, 0, 0, fc, q, gain);
    check(fc == 4.4e9 && q == 1.5 && gain == 9.9662, "codes 0 0 give the table entry");
    dut.response(31, 15, 0, fc, q, gain);
    check(fc == 9.682e9 && q == 21.05263 && gain == 27.6049, "codes 31 15 give the table entry");

    // untabled pair between its neighbours
    dut.response(9, 7, 0, fc, q, gain);
    dut.response(8, 7, 0, fc_low, q_low, gain_low);
    dut.response(10, 7, 0, fc_high, q_high, gain_high);
    check(between(fc_low, fc, fc_high) && between(q_low, q, q_high) && between(gain_low, gain, gain_high),
          "codes 9 7 lie between codes 8 7 and 10 7");
    dut.response(9, 5, 0, fc_low, q_low, gain_low);
    dut.response(9, 10, 0, fc_high, q_high, gain_high);
    check(between(fc_low, fc, fc_high) && between(q_low, q, q_high) && between(gain_low, gain, gain_high),
          "codes 9 7 lie between codes 9 5 and 9 10");

    // restarted wait
    #49ns;
    trim_f = 5'd9;
    trim_q = 4'd7;
    #50ns;
    trim_f = 5'd21;
    trim_q = 4'd13;
    #101ns;
    check_settle(1'b0, "settle_s after the first of two changes");
    #48ns;
    check_settle(1'b0, "before settle_s after the second change");
    #2ns;
    check_settle(1'b1, "after settle_s after the second change");
    dut.response(21, 13, 0, fc, q, gain);
    check(fc_hz == fc && q_factor == q && gain_db == gain, "outputs take the second code's values");

    // sine at fc and at 1.3 fc
    gain_lin = 10.0 ** (gain_db / 20.0);
    drive_sine(fc_hz, 12000, 3000, peak);
    check(close(peak, gain_lin, 0.02),
          $sformatf("amplitude at fc is %.4f, gain %.4f (Q %.3f)", peak, gain_lin, q_factor));
    ratio    = 1.3;
    expected = gain_lin * (ratio / q_factor) / $sqrt((1.0 - ratio * ratio) ** 2 + (ratio / q_factor) ** 2);
    drive_sine(1.3 * fc_hz, 12000, 3000, peak);
    check(close(peak, expected, 0.02), $sformatf("amplitude at 1.3 fc is %.4f, expected %.4f", peak, expected));

    // spread
    dut.interpolate(21, 13, fc_nominal, q_nominal, gain_nominal);
    dut.response(21, 13, 0, fc, q, gain);
    check(fc == fc_nominal && q == q_nominal && gain == gain_nominal, "seed 0 is the nominal part");
    dut.response(21, 13, 3, fc_seed, q_seed, gain_seed);
    check(fc_seed != fc_nominal && gain_seed != gain_nominal && q_seed == q_nominal,
          $sformatf("seed 3 moves fc by %.3f %% and gain by %.3f dB, not Q",
                    100.0 * (fc_seed / fc_nominal - 1.0), gain_seed - gain_nominal));
    check(close(fc_seed, fc_nominal, 0.03) && gain_seed - gain_nominal < 1.5 && gain_seed - gain_nominal > -1.5,
          "seed 3 lies within five sigma");
    dut.response(21, 13, 3, fc, q, gain);
    check(fc == fc_seed && q == q_seed && gain == gain_seed, "seed 3 repeats");
    check(spread_fc_hz == fc_seed && spread_q_factor == q_seed && spread_gain_db == gain_seed,
          "a model with SEED 3 settles to seed 3's values");

    // unknown pin
    trim_f = 5'bx;
    #1ns;
    check_settle(1'b0, "while trim_f is unknown");
    check(fc_hz == 0.0 && q_factor == 0.0 && gain_db == 0.0, "outputs are 0 while trim_f is unknown");
    quiet = 1'b1;
    #0.5;
    for (int k = 0; k < 2000; k++) begin
      rf_in = $sin(2.0 * PI * 7e9 * $realtime * 1e-12);
      #1;
      if (rf_out != 0.0) quiet = 1'b0;
    end
    rf_in = 0.0;
    check(quiet, "rf_out is 0 while trim_f is unknown");
    #200ns;
    check_settle(1'b0, "long after trim_f went unknown");
    trim_f = 5'd20;
    #149ns;
    check_settle(1'b0, "before settle_s after trim_f is known again");
    #2ns;
    check_settle(1'b1, "after settle_s after trim_f is known again");

    // summary
    $display("SUMMARY %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "pesto_loop_model_tb: %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
