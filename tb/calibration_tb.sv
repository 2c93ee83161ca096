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
  parameter real   NOISE_SCALE = 1.0
);

  localparam int COLUMNS = SEEDS * DRAWS;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  int   finished = 0;

  // 2 MHz clock
  always #250 clk = ~clk;

  initial begin
    #1000 rst_n = 1'b1;
  end

  for (genvar index = 0; index < COLUMNS; index++) begin : columns
    logic [5:0] trim;
    logic [1:0] rd_sel;
    logic half, gain_hi, bal, az, latch, ref_step, rs, rst, tx, comp;
    logic cal_done, cal_fail, busy, verify;
    real  out_v;

    column_ctrl ctrl (
      .clk, .rst_n, .bias_ok(1'b1), .comp, .start(1'b0), .mode(1'b1), .votes(5'(VOTES)),
      .trim, .half, .gain_hi, .bal, .az, .latch, .rd_sel, .ref_step, .rs, .rst, .tx,
      .cal_done, .cal_fail, .busy, .verify
    );

    column_model #(
      .PARAMS(`MODEL_PARAMS), .SEED(FIRST_SEED + index % SEEDS), .DRAW(FIRST_DRAW + index / SEEDS),
      .GAIN_ERROR(GAIN_ERROR), .NOISE_SCALE(NOISE_SCALE)
    ) model (
      .trim, .half, .gain_hi, .bal, .az, .latch, .ref_step, .rs, .rst, .tx, .rd_sel,
      .charge_v(0.0), .comp, .out_v
    );

    always @(posedge cal_done) begin
      $display("calibration seed %0d draw %0d code %0d half %0d fail %0d verify %0d error_pct %.4f",
               FIRST_SEED + index % SEEDS, FIRST_DRAW + index / SEEDS, trim, half, cal_fail,
               verify, 100.0 * (model.read_gain(trim, half) / 10.0 - 1.0));
      finished++;
    end
  end

  initial begin
    wait (finished == COLUMNS);
    $display("calibrations = %0d", COLUMNS);
    $finish;
  end

  // a calibration that never ends is counted by what it printed
  initial begin
    #(64'd20_000_000);
    $display("timeout after %0d of %0d calibrations", finished, COLUMNS);
    $finish;
  end

endmodule
