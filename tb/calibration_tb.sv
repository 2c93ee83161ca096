`timescale 1ns / 1ps

// Icarus takes a string parameter override only as a literal, so the parameter file comes
// in as a macro
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module calibration_tb #(
  parameter int    SEEDS = 1,
  parameter int    DRAWS = 1,
  parameter int    FIRST_SEED = 1,
  parameter int    FIRST_DRAW = 0,
  parameter int    VOTES = 1,
  parameter real   GAIN_ERROR = 0.0,
  parameter real   NOISE_SCALE = 1.0,
  parameter real   TEMP_C = 27.0
);

  localparam int COLUMNS = DRAWS;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  int   finished = 0;
  int   seed = FIRST_SEED;
  event reseed;

  // 2 MHz clock
  always #250 clk = ~clk;

  // one column a mismatch draw, calibrated again from reset for each noise seed, since Icarus
  // elaborates thousands of instances far too slowly
  for (genvar index = 0; index < COLUMNS; index++) begin : columns
    logic [5:0] trim;
    logic [2:0] rd_sel;
    logic half, gain_hi, bal, az, latch, ref_step, rs, rst, tx, comp;
    logic cal_done, cal_fail, busy, verify;
    real  out_v;

    // bias_ok is high from the start, so the wait for it is shortened to 20 clocks
    column_ctrl #(.BIAS_WAIT_CLOCKS(20)) ctrl (
      .clk, .rst_n, .bias_ok(1'b1), .comp, .start(1'b0), .mode(1'b1), .recal(1'b0), .votes(5'(VOTES)),
      .trim, .half, .gain_hi, .bal, .az, .latch, .rd_sel, .ref_step, .rs, .rst, .tx,
      .cal_done, .cal_fail, .busy, .verify
    );

    column_model #(
      .PARAMS(`MODEL_PARAMS), .SEED(FIRST_SEED), .DRAW(FIRST_DRAW + index),
      .GAIN_ERROR(GAIN_ERROR), .NOISE_SCALE(NOISE_SCALE)
    ) model (
      .trim, .half, .gain_hi, .bal, .az, .latch, .ref_step, .rs, .rst, .tx, .rd_sel,
      .charge_v(0.0), .temp_c(TEMP_C), .comp, .out_v
    );

    always @(reseed) begin
      model.noise_seed = 7919 * seed + index;
      model.start_noise();
    end

    always @(posedge cal_done) begin
      $display("calibration seed %0d draw %0d code %0d half %0d fail %0d verify %0d error_pct %.4f chord_error_pct %.4f",
               seed, FIRST_DRAW + index, trim, half, cal_fail,
               verify, 100.0 * (model.read_gain(trim, half) / 10.0 - 1.0),
               100.0 * (model.chord_gain(trim, half) / 10.0 - 1.0));
      finished++;
    end
  end

  initial begin
    for (int round = 0; round < SEEDS; round++) begin
      rst_n = 1'b0;
      seed = FIRST_SEED + round;
      -> reseed;
      #1000 rst_n = 1'b1;
      wait (finished == COLUMNS * (round + 1));
      @(posedge clk);
    end
    $display("calibrations = %0d", COLUMNS * SEEDS);
    $finish;
  end

  // a calibration that never ends is counted by what it printed
  initial begin
    #(64'd20_000_000 * SEEDS);
    $display("timeout after %0d of %0d calibrations", finished, COLUMNS * SEEDS);
    $finish;
  end

endmodule
