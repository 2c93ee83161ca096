`timescale 1ns / 1ps

// Icarus takes a string parameter override only as a literal, so the parameter file comes
// in as a macro
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module column_model_tb;

  localparam int READS = 4000;
  localparam real STEP = 0.030;

  logic [5:0] trim = 6'd32;
  logic half = 1'b0, gain_hi = 1'b1, bal = 1'b1, az = 1'b1, latch = 1'b0, ref_step = 1'b0;
  logic rs = 1'b1, rst = 1'b1, tx = 1'b0;
  logic [2:0] rd_sel = 3'd1;
  real charge_v = 0.0;
  real temp_c = 27.0;
  logic quiet_comp, noisy_comp;
  real quiet_out, noisy_out;

  column_model #(.PARAMS(`MODEL_PARAMS), .NOISE_SCALE(0.0)) quiet (
    .trim, .half, .gain_hi, .bal, .az, .latch, .ref_step, .rs, .rst, .tx, .rd_sel,
    .charge_v, .temp_c, .comp(quiet_comp), .out_v(quiet_out)
  );

  column_model #(.PARAMS(`MODEL_PARAMS), .SEED(7)) noisy (
    .trim, .half, .gain_hi, .bal, .az, .latch, .ref_step, .rs, .rst, .tx, .rd_sel,
    .charge_v, .temp_c, .comp(noisy_comp), .out_v(noisy_out)
  );

  initial begin
    string path;
    int file, best;
    real gain, sum_square, interval;

    // the block runs' temperature, so that the gain is compared where the transistors ran
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 27.0;

    // gain of every code, half step open
    if (!$value$plusargs("gain_code=%s", path)) path = "gain_code.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    best = 0;
    for (int code = 0; code < 64; code++) begin
      $fdisplay(file, "%0d %.6f", code, quiet.gain_at(code, 1'b0));
      if ($abs(quiet.gain_at(code, 1'b0) - 10.0) < $abs(quiet.gain_at(best, 1'b0) - 10.0))
        best = code;
    end
    $fclose(file);

    // one step of fd after the balance and the reset sample at VB_cal, at the code nearest 10
    trim = 6'(best);
    #1000 bal = 1'b0;
    #1000 rst = 1'b0;
    #1000 az = 1'b0;
    #1000 charge_v = STEP;
    #500 tx = 1'b1;
    #1000 tx = 1'b0;
    #1000 gain = -quiet_out / STEP;
    $display("step_code = %0d", best);
    $display("model_gain = %.6f", gain);
    $display("small_signal_gain = %.6f", quiet.gain_at(best, 1'b0));
    $display("model_read_gain = %.6f", quiet.read_gain(best, 1'b0));
    $display("model_chord_gain = %.6f", quiet.chord_gain(best, 1'b0));
    $display("chord_placement_pct = %.4f", 100.0 * (quiet.chord_gain(best, 1'b0) / quiet.read_gain(best, 1'b0) - 1.0));
    $display("input_noise_uv = %.3f", 1.0e6 * quiet.input_noise());
    $display("model_read_noise_uv = %.3f", 1.0e6 * quiet.read_noise(quiet.read_interval));
    $display("dr_db = %.4f", quiet.dynamic_range_db());

    // read noise through the two samples, no charge, as a check on the sections
    charge_v = 0.0;
    sum_square = 0.0;
    interval = 1.0e9 * quiet.read_interval;
    for (int read = 0; read < READS; read++) begin
      az = 1'b1;
      #2000 az = 1'b0;
      #(interval) latch = 1'b1;
      #500 latch = 1'b0;
      sum_square += (noisy_out / noisy.gain_at(best, 1'b0)) ** 2;
    end
    $display("read_noise_uv = %.3f", 1.0e6 * $sqrt(sum_square / READS));
    $finish;
  end

endmodule
