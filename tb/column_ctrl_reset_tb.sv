`timescale 1ns / 1ps

module column_ctrl_reset_tb;

  localparam int OUTPUTS = 22;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bias_ok = 1'bx;
  logic comp = 1'bx;
  logic start = 1'bx;
  logic mode = 1'bx;
  logic recal = 1'bx;
  logic [4:0] votes = 5'd1;
  logic [OUTPUTS-1:0] ctrl_out;
  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;
  bit calibrated = 1'b0;

  column_ctrl_cosim dut (
    .ctrl_in({clk, rst_n, bias_ok, comp, start, mode, recal, votes[0], votes[1], votes[2], votes[3], votes[4]}),
    .ctrl_out
  );

  always #250 clk = ~clk;

  // every bit is watched from the first clock edge under reset onwards
  always @(negedge clk) begin
    if ($time > 250) begin
      samples++;
      for (int i = 0; i < OUTPUTS; i++)
        if (ctrl_out[i] !== 1'b0 && ctrl_out[i] !== 1'b1) unknown[i] = 1'b1;
    end
  end

  // cal_done, fourth from the end of the vector
  always @(negedge clk) if (ctrl_out[3] === 1'b1) calibrated = 1'b1;

  initial begin
    int count;

    // data inputs stay unknown while reset is held
    repeat (4) @(negedge clk);
    bias_ok = 1'b1;
    comp = 1'b0;
    start = 1'b0;
    mode = 1'b1;
    recal = 1'b0;
    rst_n = 1'b1;

    // the shipped wait for bias_ok, a full calibration with comp low, then a read
    repeat (2600) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (30) @(negedge clk);

    // reset again with the inputs unknown
    bias_ok = 1'bx;
    comp = 1'bx;
    start = 1'bx;
    recal = 1'bx;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", count);
    $display("calibrated = %0d", calibrated);
    if (count == 0 && samples > 2600 && calibrated) $display("PASS reset");
    else $display("FAIL reset");
    $finish;
  end

endmodule
