`timescale 1ns / 1ps

// one column: controller, model and the checkers that watch them
module column_bench #(
  parameter string       NAME = "column",
  parameter int          CASE = 0,
  parameter real         GAIN_ERROR = 0.0,
  parameter logic [63:0] FLIPS = '0,
  parameter bit          COSIM = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       start,
  input  logic       mode,
  input  logic [4:0] votes,
  input  real        charge_v,
  output int         errors,
  output int         calibrations,
  output int         decisions,
  output int         verify_runs,
  output int         reads_10x,
  output int         reads_1x,
  output logic       failed,
  output int         code_off,
  output real        residual_pct,
  output real        residual_steps
);

  localparam int CAL_CYCLE = 22;
  localparam int MODE_CLOCKS = 16;

  logic [5:0] trim;
  logic [1:0] rd_sel;
  logic half, gain_hi, bal, az, latch, ref_step, rs, rst, tx;
  logic cal_done, cal_fail, busy, verify;
  logic comp, model_comp, flipping;
  real  out_v;

  // controller, directly or through the d_cosim wrapper's two vectors
  if (COSIM) begin : wrapped
    logic [10:0] ctrl_in;
    logic [20:0] ctrl_out;

    assign ctrl_in = {clk, rst_n, bias_ok, comp, start, mode,
                      votes[0], votes[1], votes[2], votes[3], votes[4]};
    assign {trim[0], trim[1], trim[2], trim[3], trim[4], trim[5],
            half, gain_hi, bal, az, latch, rd_sel[0], rd_sel[1],
            ref_step, rs, rst, tx, cal_done, cal_fail, busy, verify} = ctrl_out;

    column_ctrl_cosim ctrl (.ctrl_in, .ctrl_out);
  end else begin : direct
    column_ctrl ctrl (
      .clk, .rst_n, .bias_ok, .comp, .start, .mode, .votes,
      .trim, .half, .gain_hi, .bal, .az, .latch, .rd_sel, .ref_step,
      .rs, .rst, .tx, .cal_done, .cal_fail, .busy, .verify
    );
  end

  column_model #(.GAIN_ERROR(GAIN_ERROR), .NOISE_SCALE(0.0)) model (
    .trim, .half, .gain_hi, .bal, .az, .latch, .ref_step, .rs, .rst, .tx, .rd_sel,
    .charge_v, .comp(model_comp), .out_v
  );

  task automatic fail(input string what);
    errors++;
    $display("error in %s %0d (gain error %0.1f%%) at %0t: %s", NAME, CASE, 100.0 * GAIN_ERROR,
             $realtime, what);
  endtask

  // decisions since the last reset or bias drop; the bench inverts those listed in FLIPS
  assign comp = model_comp ^ flipping;

  initial begin
    errors = 0;
    calibrations = 0;
    decisions = 0;
    verify_runs = 0;
    reads_10x = 0;
    reads_1x = 0;
    residual_pct = 0.0;
    residual_steps = 0.0;
    failed = 1'b0;
    code_off = 0;
    flipping = 1'b0;
  end

  always @(negedge rst_n or negedge bias_ok) begin
    decisions = 0;
    verify_runs = 0;
    flipping = 1'b0;
  end

  always @(posedge latch) begin
    if (rst_n && bias_ok && cal_done === 1'b0) begin
      flipping = (decisions < 64) ? FLIPS[decisions] : 1'b0;
      decisions++;
    end
  end

  always @(posedge verify) verify_runs++;

  // reference calibration, from the model's gain over the calibration's chord and the same
  // flipped decisions
  task automatic majority(input int code, input bit closed, input int count, input bit flips,
                          inout int index, output bit decided_high);
    int high = 0;
    for (int v = 0; v < count; v++) begin
      high += (model.chord_gain(code, closed) > 10.0) ^ (flips && index < 64 && FLIPS[index]);
      index++;
    end
    decided_high = 2 * high > count;
  endtask

  task automatic reference(input int count, input bit flips, output int code,
                           output bit expect_fail, output int runs, output int index);
    bit retried = 1'b0;
    bit above, below, cleared;
    runs = 0;
    index = 0;
    forever begin
      code = 32;
      for (int b = 5; b >= 0; b--) begin
        code = code | (1 << b);
        majority(code, 1'b0, count, flips, index, cleared);
        if (cleared) code = code & ~(1 << b);
      end
      if (code == 0 || code == 63) begin
        expect_fail = 1'b1;
        return;
      end
      runs++;
      majority((code + 2 > 63) ? 63 : code + 2, 1'b1, count, flips, index, above);
      below = 1'b0;
      if (above) majority((code - 2 < 0) ? 0 : code - 2, 1'b1, count, flips, index, below);
      if (above && !below) begin
        expect_fail = 1'b0;
        return;
      end
      if (retried) begin
        expect_fail = 1'b1;
        return;
      end
      retried = 1'b1;
    end
  endtask

  // outcome of every calibration
  always @(posedge cal_done) begin : outcome
    int code, runs, count, clean_code, clean_runs, clean_count;
    bit expect_fail, clean_fail;
    real step_up, step_down, gain;
    @(negedge clk);
    if (rst_n && bias_ok && cal_done === 1'b1) begin
      calibrations++;
      reference(votes | 5'd1, 1'b1, code, expect_fail, runs, count);
      reference(votes | 5'd1, 1'b0, clean_code, clean_fail, clean_runs, clean_count);
      failed = cal_fail;
      code_off = int'(trim) - clean_code;
      if (trim !== 6'(code)) fail($sformatf("code %0d, expected %0d", trim, code));
      if (cal_fail !== expect_fail) fail($sformatf("cal_fail %b, expected %b", cal_fail, expect_fail));
      if (half !== 1'b1) fail("half-step segment open after calibration");
      if (verify_runs != runs) fail($sformatf("%0d verifications, expected %0d", verify_runs, runs));
      if (decisions != count) fail($sformatf("%0d decisions, expected %0d", decisions, count));

      // residual against the half-step segment at this code; a flipped decision that the
      // verification cannot see leaves the code the reference gives, and is counted apart
      gain = model.chord_gain(trim, 1'b1);
      step_down = gain - model.chord_gain(trim, 1'b0);
      step_up = (trim < 63) ? model.chord_gain(trim + 1, 1'b0) - gain : step_down;
      residual_pct = 100.0 * (gain / 10.0 - 1.0);
      residual_steps = (gain - 10.0) / (step_up + step_down);
      if (!expect_fail && code == clean_code && (gain - 10.0 > step_down * (1.0 + 1e-9)
                           || 10.0 - gain > step_up * (1.0 + 1e-9)))
        fail($sformatf("gain %0.4f after calibration, beyond the half-step segment", gain));
    end
  end

  // quiet clocks after a reset or a bias drop, while the checkers stand down
  int quiet = 0;
  always @(negedge clk) begin
    if (!rst_n || !bias_ok) quiet = 4;
    else if (quiet > 0) quiet--;
  end

  function automatic bit standing_down();
    return quiet > 0 || !rst_n || !bias_ok;
  endfunction

  // decision cycle
  int cal_k = -1;
  logic [5:0] cycle_trim;
  logic cycle_half, cycle_verify;
  logic previous_bal = 1'b0;

  task automatic check_cal_point(input int k);
    if (bal !== (k < 6)) fail($sformatf("calibration bal at clock %0d", k));
    if (rd_sel !== ((k < 12) ? 2'd1 : 2'd2)) fail($sformatf("calibration rd_sel %0d at clock %0d", rd_sel, k));
    if (az !== (k <= 10)) fail($sformatf("calibration az at clock %0d", k));
    if (ref_step !== (k >= 12)) fail($sformatf("calibration ref_step at clock %0d", k));
    if (latch !== (k == 20)) fail($sformatf("calibration latch at clock %0d", k));
    if (rs !== 1'b1 || rst !== 1'b1 || gain_hi !== 1'b1 || tx !== 1'b0)
      fail($sformatf("pixel not in hard reset at calibration clock %0d", k));
    if (busy !== 1'b1 || cal_done !== 1'b0) fail($sformatf("status at calibration clock %0d", k));
    if (trim !== cycle_trim || half !== cycle_half || verify !== cycle_verify)
      fail($sformatf("trim, half or verify changed inside a decision at clock %0d", k));
    if (verify !== half) fail($sformatf("verify %b with the half step %b", verify, half));
  endtask

  always @(negedge clk) begin
    if (standing_down()) begin
      cal_k = -1;
    end else begin
      if (cal_k >= 0) cal_k++;
      if (cal_k == CAL_CYCLE) begin
        if (bal === 1'b1 && cal_done === 1'b0) begin
          if (rd_sel !== 2'd1 || ref_step !== 1'b0) fail("next decision does not start at VB_cal");
          cal_k = 0;
        end else begin
          if (!(cal_done === 1'b1 && busy === 1'b0 && bal === 1'b0 && verify === 1'b0))
            fail("calibration neither goes on nor ends after a decision");
          cal_k = -1;
        end
      end else if (cal_k < 0 && bal === 1'b1 && previous_bal === 1'b0 && cal_done === 1'b0) begin
        cal_k = 0;
      end
      if (cal_k == 0) begin
        cycle_trim = trim;
        cycle_half = half;
        cycle_verify = verify;
      end
      if (cal_k >= 0) check_cal_point(cal_k);
    end
    previous_bal = bal;
  end

  // reads
  int read_k = -1;
  logic read_mode;
  logic held_mode = 1'b1;
  int mode_wait = 0;
  logic previous_busy = 1'b0;

  always @(negedge rst_n) held_mode = 1'b1;

  // a read in the other mode first waits in hard reset, looking like its first clock
  task automatic check_mode_wait(input int k, input logic high_gain);
    if (rst !== 1'b1 || az !== 1'b1 || bal !== high_gain || tx !== 1'b0 || latch !== 1'b0
        || gain_hi !== high_gain || rd_sel !== (high_gain ? 2'd0 : 2'd3) || busy !== 1'b1)
      fail($sformatf("mode-change wait at clock %0d", k));
  endtask

  task automatic check_read_point(input int k, input logic high_gain);
    int az_at, tx_at, latch_at;
    az_at = high_gain ? 10 : 3;
    tx_at = az_at + 3;
    latch_at = tx_at + 10;
    if (k > latch_at) begin
      if (busy !== 1'b0 || rst !== 1'b1 || gain_hi !== high_gain || tx !== 1'b0 || bal !== 1'b0)
        fail("column not back in hard reset after a read");
      return;
    end
    if (rst !== (k < 2)) fail($sformatf("read rst at clock %0d", k));
    if (bal !== (high_gain && k < 9)) fail($sformatf("read bal at clock %0d", k));
    if (az !== (k < az_at + 2)) fail($sformatf("read az at clock %0d", k));
    if (tx !== (k >= tx_at && k < tx_at + 2)) fail($sformatf("read tx at clock %0d", k));
    if (latch !== (k == latch_at)) fail($sformatf("read latch at clock %0d", k));
    if (gain_hi !== high_gain) fail($sformatf("read gain_hi at clock %0d", k));
    if (rs !== 1'b1 || rd_sel !== (high_gain ? 2'd0 : 2'd3) || ref_step !== 1'b0 || busy !== 1'b1
        || verify !== 1'b0)
      fail($sformatf("read rs, rd_sel, ref_step, busy or verify at clock %0d", k));
  endtask

  always @(negedge clk) begin
    if (standing_down()) begin
      read_k = -1;
    end else begin
      if (read_k >= 0) read_k++;
      if (read_k < 0 && busy === 1'b1 && previous_busy === 1'b0 && cal_done === 1'b1) begin
        read_k = 0;
        read_mode = mode;
        mode_wait = (mode != held_mode) ? MODE_CLOCKS : 0;
        held_mode = mode;
      end
      if (read_k >= 0) begin
        if (read_k < mode_wait) check_mode_wait(read_k, read_mode);
        else check_read_point(read_k - mode_wait, read_mode);
        if (read_k == (read_mode ? 24 : 17) + mode_wait) begin
          if (read_mode) reads_10x++;
          else reads_1x++;
          read_k = -1;
        end
      end
    end
    previous_busy = busy;
  end

  // read value at the latch, from the model's gain at the calibrated code
  always @(posedge latch) begin : read_value
    real expected;
    if (rst_n && bias_ok && cal_done === 1'b1) begin
      #1;
      if (gain_hi) begin
        expected = -model.gain_at(trim, half) * model.transfer(charge_v);
        if (out_v > expected * 0.99 || out_v < expected * 1.01)
          fail($sformatf("10x read gives %0.5f V for %0.5f V", out_v, expected));
      end else if (!(out_v < 0.0 && -out_v < charge_v && -out_v > 0.5 * charge_v)) begin
        fail($sformatf("1x read gives %0.5f V for a charge of %0.5f V", out_v, charge_v));
      end
    end
  end

  // rules that hold at every clock
  always @(negedge clk) begin
    if (!standing_down()) begin
      if ((^{trim, half, gain_hi, bal, az, latch, rd_sel, ref_step, rs, rst, tx,
             cal_done, cal_fail, busy, verify}) === 1'bx)
        fail("unknown output");
      if (cal_done !== 1'b1 && (rst !== 1'b1 || tx !== 1'b0 || rs !== 1'b1 || gain_hi !== 1'b1))
        fail("pixel left hard reset before calibration ended");
      if (ref_step === 1'b1 && rd_sel !== 2'd2) fail("ref_step without rd_sel = 2");
      if (cal_done === 1'b1 && (verify !== 1'b0 || half !== 1'b1))
        fail("verify or an open half step after calibration");
      if (cal_done === 1'b1 && busy === 1'b0
          && (rst !== 1'b1 || rs !== 1'b1 || gain_hi !== held_mode || tx !== 1'b0
              || rd_sel !== (held_mode ? 2'd0 : 2'd3)))
        fail("column not held in hard reset in the last read's mode between reads");
    end
  end

endmodule


module column_ctrl_tb;

  localparam real CLOCK_NS = 500.0;
  localparam int WAIT_CLOCKS = 20;
  localparam int MODE_CLOCKS = 16;
  localparam int TIMEOUT_CLOCKS = 2000;
  localparam int SWEEP = 361;
  localparam int FLIP_CASES = 16;

  logic clk = 1'b0;
  always #(CLOCK_NS / 2.0) clk = ~clk;

  int errors = 0;

  task automatic fail(input string what);
    errors++;
    $display("error at %0t: %s", $realtime, what);
  endtask

  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // flip cases: cases 0 to 6 flip the first of three votes on bits 5 to 0 and on the check
  // above, which the majority must outvote; cases 7 to 15 flip the single vote on bits 5
  // to 0, the check above, the check below, and the check above in both searches
  function automatic logic [63:0] flip_mask(input int index);
    case (index)
      0: return 64'h1 << 0;
      1: return 64'h1 << 3;
      2: return 64'h1 << 6;
      3: return 64'h1 << 9;
      4: return 64'h1 << 12;
      5: return 64'h1 << 15;
      6: return 64'h1 << 18;
      15: return (64'h1 << 6) | (64'h1 << 13);
      default: return 64'h1 << (index - 7);
    endcase
  endfunction

  function automatic logic [4:0] flip_votes(input int index);
    return (index < 7) ? 5'd3 : 5'd1;
  endfunction

  // columns that only calibrate share their controls
  logic group_rst_n = 1'b0;
  logic group_bias_ok = 1'b0;
  logic low = 1'b0;
  logic high = 1'b1;
  real  no_charge = 0.0;

  // sweep of the starting gain error from -18% to +18% in 0.1% steps
  int   sweep_errors [SWEEP];
  int   sweep_calibrations [SWEEP];
  logic sweep_failed [SWEEP];
  real  sweep_residual_pct [SWEEP];
  real  sweep_residual_steps [SWEEP];

  for (genvar i = 0; i < SWEEP; i++) begin : sweep
    int decisions, verify_runs, reads_10x, reads_1x, code_off;
    column_bench #(.NAME("sweep"), .CASE(i), .GAIN_ERROR(-0.18 + 0.001 * i)) bench (
      .clk, .rst_n(group_rst_n), .bias_ok(group_bias_ok), .start(low), .mode(high),
      .votes(5'd3), .charge_v(no_charge),
      .errors(sweep_errors[i]), .calibrations(sweep_calibrations[i]),
      .decisions, .verify_runs, .reads_10x, .reads_1x, .failed(sweep_failed[i]), .code_off,
      .residual_pct(sweep_residual_pct[i]), .residual_steps(sweep_residual_steps[i])
    );
  end

  int flip_errors [FLIP_CASES];
  int flip_calibrations [FLIP_CASES];
  int flip_verify_runs [FLIP_CASES];
  int flip_code_off [FLIP_CASES];

  for (genvar i = 0; i < FLIP_CASES; i++) begin : flip
    int decisions, reads_10x, reads_1x;
    logic failed;
    real residual_pct, residual_steps;
    localparam logic [63:0] MASK = flip_mask(i);
    localparam logic [4:0] VOTES = flip_votes(i);
    column_bench #(.NAME("flip"), .CASE(i), .GAIN_ERROR(-0.07), .FLIPS(MASK)) bench (
      .clk, .rst_n(group_rst_n), .bias_ok(group_bias_ok), .start(low), .mode(high),
      .votes(VOTES), .charge_v(no_charge),
      .errors(flip_errors[i]), .calibrations(flip_calibrations[i]), .decisions,
      .verify_runs(flip_verify_runs[i]), .reads_10x, .reads_1x, .failed,
      .code_off(flip_code_off[i]),
      .residual_pct, .residual_steps
    );
  end

  // reads in both modes and the change between them
  logic reads_rst_n = 1'b0, reads_bias_ok = 1'b0, reads_start = 1'b0, reads_mode = 1'b1;
  real  reads_charge = 0.0;
  int   reads_errors, reads_calibrations, reads_decisions, reads_verify_runs;
  int   reads_10x, reads_1x;
  logic reads_failed;
  int   reads_code_off;
  real  reads_residual_pct, reads_residual_steps;

  column_bench #(.NAME("reads"), .GAIN_ERROR(0.03)) reads (
    .clk, .rst_n(reads_rst_n), .bias_ok(reads_bias_ok), .start(reads_start), .mode(reads_mode),
    .votes(5'd3), .charge_v(reads_charge),
    .errors(reads_errors), .calibrations(reads_calibrations), .decisions(reads_decisions),
    .verify_runs(reads_verify_runs), .reads_10x(reads_10x), .reads_1x(reads_1x),
    .failed(reads_failed), .code_off(reads_code_off), .residual_pct(reads_residual_pct), .residual_steps(reads_residual_steps)
  );

  // bias_ok late, falling during a calibration and during a read
  logic bias_rst_n = 1'b0, bias_bias_ok = 1'b0, bias_start = 1'b0, bias_mode = 1'b1;
  real  bias_charge = 0.02;
  int   bias_errors, bias_calibrations, bias_decisions, bias_verify_runs;
  int   bias_10x, bias_1x;
  logic bias_failed;
  int   bias_code_off;
  real  bias_residual_pct, bias_residual_steps;

  column_bench #(.NAME("bias_ok"), .GAIN_ERROR(0.11)) bias (
    .clk, .rst_n(bias_rst_n), .bias_ok(bias_bias_ok), .start(bias_start), .mode(bias_mode),
    .votes(5'd3), .charge_v(bias_charge),
    .errors(bias_errors), .calibrations(bias_calibrations), .decisions(bias_decisions),
    .verify_runs(bias_verify_runs), .reads_10x(bias_10x), .reads_1x(bias_1x),
    .failed(bias_failed), .code_off(bias_code_off), .residual_pct(bias_residual_pct), .residual_steps(bias_residual_steps)
  );

  // reset in the middle of a calibration
  logic reset_rst_n = 1'b0, reset_bias_ok = 1'b0;
  int   reset_errors, reset_calibrations, reset_decisions, reset_verify_runs;
  int   reset_10x, reset_1x;
  logic reset_failed;
  int   reset_code_off;
  real  reset_residual_pct, reset_residual_steps;

  column_bench #(.NAME("reset"), .GAIN_ERROR(-0.12)) reset (
    .clk, .rst_n(reset_rst_n), .bias_ok(reset_bias_ok), .start(low), .mode(high),
    .votes(5'd3), .charge_v(no_charge),
    .errors(reset_errors), .calibrations(reset_calibrations), .decisions(reset_decisions),
    .verify_runs(reset_verify_runs), .reads_10x(reset_10x), .reads_1x(reset_1x),
    .failed(reset_failed), .code_off(reset_code_off), .residual_pct(reset_residual_pct), .residual_steps(reset_residual_steps)
  );

  // the d_cosim wrapper's vectors, with a calibration and a read in each mode
  logic cosim_rst_n = 1'b0, cosim_bias_ok = 1'b0, cosim_start = 1'b0, cosim_mode = 1'b1;
  real  cosim_charge = 0.0;
  int   cosim_errors, cosim_calibrations, cosim_decisions, cosim_verify_runs;
  int   cosim_10x, cosim_1x;
  logic cosim_failed;
  int   cosim_code_off;
  real  cosim_residual_pct, cosim_residual_steps;

  column_bench #(.NAME("cosim"), .GAIN_ERROR(0.09), .COSIM(1'b1)) cosim (
    .clk, .rst_n(cosim_rst_n), .bias_ok(cosim_bias_ok), .start(cosim_start), .mode(cosim_mode),
    .votes(5'd3), .charge_v(cosim_charge),
    .errors(cosim_errors), .calibrations(cosim_calibrations), .decisions(cosim_decisions),
    .verify_runs(cosim_verify_runs), .reads_10x(cosim_10x), .reads_1x(cosim_1x),
    .failed(cosim_failed), .code_off(cosim_code_off), .residual_pct(cosim_residual_pct), .residual_steps(cosim_residual_steps)
  );

  // sequences; every wait is bounded by a clock count
  task automatic run_group();
    clocks(3);
    group_rst_n = 1'b1;
    group_bias_ok = 1'b1;
    clocks(1200);
  endtask

  task automatic run_reads();
    int count;
    clocks(3);
    reads_rst_n = 1'b1;
    reads_bias_ok = 1'b1;

    // a request before the end of calibration is not served
    clocks(50);
    reads_start = 1'b1;
    clocks(1);
    reads_start = 1'b0;
    for (count = 0; count < TIMEOUT_CLOCKS && reads.cal_done !== 1'b1; count++) clocks(1);
    if (reads.cal_done !== 1'b1) fail("reads: calibration did not end");
    clocks(10);
    if (reads_10x + reads_1x != 0) fail("reads: read ran before cal_done");

    reads_charge = 0.01;
    reads_mode = 1'b1;
    reads_start = 1'b1;
    clocks(1);
    reads_start = 1'b0;
    clocks(40);

    reads_charge = 0.03;
    reads_start = 1'b1;
    clocks(1);
    reads_start = 1'b0;
    clocks(40);

    // a 1x read, held in idle, and the 10x read after it
    reads_charge = 0.4;
    reads_mode = 1'b0;
    reads_start = 1'b1;
    clocks(1);
    reads_start = 1'b0;
    clocks(10);
    reads_mode = 1'b1;
    clocks(40);
    if (reads.gain_hi !== 1'b0 || reads.rd_sel !== 2'd3) fail("reads: 1x not held after a 1x read");

    reads_charge = 0.02;
    reads_start = 1'b1;
    clocks(1);
    reads_start = 1'b0;
    clocks(50);

    // a held request gives reads back to back, 25 clocks apart
    reads_start = 1'b1;
    clocks(50);
    reads_start = 1'b0;
    clocks(30);

    $display("reads_10x = %0d", reads_10x);
    $display("reads_1x = %0d", reads_1x);
    if (reads_1x != 1) fail($sformatf("reads: %0d 1x reads checked, expected 1", reads_1x));
    if (reads_10x != 5) fail($sformatf("reads: %0d 10x reads checked, expected 5", reads_10x));
    if (reads_calibrations != 1) fail("reads: calibration count");
  endtask

  task automatic run_bias();
    int count;
    clocks(3);
    bias_rst_n = 1'b1;
    clocks(200);
    if (bias.bal !== 1'b0 || bias_decisions != 0) fail("bias_ok: calibration ran without bias_ok");

    // a short drop inside the wait restarts it
    bias_bias_ok = 1'b1;
    clocks(12);
    bias_bias_ok = 1'b0;
    clocks(1);
    bias_bias_ok = 1'b1;
    for (count = 0; count < 100 && bias.bal !== 1'b1; count++) clocks(1);
    $display("bias_wait_clocks = %0d", count);
    // two of the clocks are the synchroniser on bias_ok
    if (count < WAIT_CLOCKS + 2 || count > WAIT_CLOCKS + 3)
      fail($sformatf("bias_ok: calibration started %0d clocks after bias_ok", count));

    // a drop during the search abandons it
    for (count = 0; count < TIMEOUT_CLOCKS && bias_decisions < 7; count++) clocks(1);
    if (bias_decisions < 7) fail("bias_ok: the seventh decision never came");
    bias_bias_ok = 1'b0;
    clocks(4);
    if (bias.cal_done !== 1'b0 || bias.trim !== 6'd32 || bias.bal !== 1'b0 || bias.busy !== 1'b1
        || bias.half !== 1'b0 || bias.verify !== 1'b0)
      fail("bias_ok: calibration not abandoned");
    bias_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && bias.cal_done !== 1'b1; count++) clocks(1);
    if (bias.cal_done !== 1'b1) fail("bias_ok: no calibration after the drop");

    // a drop during a 1x read abandons the read and calibrates again
    clocks(5);
    bias_mode = 1'b0;
    bias_start = 1'b1;
    clocks(1);
    bias_start = 1'b0;
    clocks(MODE_CLOCKS + 6);
    bias_bias_ok = 1'b0;
    clocks(4);
    if (bias.cal_done !== 1'b0 || bias.busy !== 1'b1 || bias.tx !== 1'b0 || bias.rst !== 1'b1)
      fail("bias_ok: read not abandoned");
    bias_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && bias.cal_done !== 1'b1; count++) clocks(1);
    if (bias.cal_done !== 1'b1) fail("bias_ok: no calibration after the drop in a read");

    // the next 10x read waits for the mode change from the abandoned 1x read
    clocks(5);
    bias_mode = 1'b1;
    bias_start = 1'b1;
    clocks(1);
    bias_start = 1'b0;
    clocks(50);
    if (bias_calibrations != 2) fail($sformatf("bias_ok: %0d calibrations, expected 2", bias_calibrations));
    if (bias_10x != 1) fail($sformatf("bias_ok: %0d 10x reads, expected 1", bias_10x));
  endtask

  task automatic run_reset();
    int count;
    clocks(3);
    reset_rst_n = 1'b1;
    reset_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && reset_decisions < 8; count++) clocks(1);
    if (reset_decisions < 8) fail("reset: the eighth decision never came");
    @(posedge clk);
    #120;
    reset_rst_n = 1'b0;
    #1;
    if (reset.trim !== 6'd32 || reset.half !== 1'b0 || reset.cal_done !== 1'b0
        || reset.cal_fail !== 1'b0 || reset.busy !== 1'b1 || reset.rs !== 1'b1
        || reset.rst !== 1'b1 || reset.gain_hi !== 1'b1 || reset.tx !== 1'b0
        || reset.bal !== 1'b0 || reset.az !== 1'b0 || reset.latch !== 1'b0
        || reset.rd_sel !== 2'd0 || reset.ref_step !== 1'b0 || reset.verify !== 1'b0)
      fail("reset: outputs not at their reset values as soon as rst_n fell");
    clocks(3);
    reset_rst_n = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && reset.cal_done !== 1'b1; count++) clocks(1);
    if (reset.cal_done !== 1'b1) fail("reset: no calibration after the reset");
    clocks(5);
    if (reset_calibrations != 1) fail("reset: calibration count");
  endtask

  task automatic run_cosim();
    int count;
    clocks(3);
    cosim_rst_n = 1'b1;
    cosim_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && cosim.cal_done !== 1'b1; count++) clocks(1);
    if (cosim.cal_done !== 1'b1) fail("cosim: calibration did not end");
    cosim_charge = 0.03;
    cosim_start = 1'b1;
    clocks(1);
    cosim_start = 1'b0;
    clocks(40);
    cosim_charge = 0.3;
    cosim_mode = 1'b0;
    cosim_start = 1'b1;
    clocks(1);
    cosim_start = 1'b0;
    clocks(50);
    if (cosim_calibrations != 1 || cosim_10x != 1 || cosim_1x != 1)
      fail("cosim: calibration and reads through the wrapper not all seen");
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  initial begin
    real worst_pct, worst_steps;
    int beyond, restarts, missed;
    $timeformat(-6, 3, " us", 0);

    fork
      run_group();
      run_reads();
      run_bias();
      run_reset();
      run_cosim();
    join

    // sweep, whose ends and middle are the starting errors of -18%, 0 and +18%
    worst_pct = 0.0;
    worst_steps = 0.0;
    beyond = 0;
    for (int i = 0; i < SWEEP; i++) begin
      errors += sweep_errors[i];
      if (sweep_calibrations[i] != 1)
        fail($sformatf("sweep %0d: %0d calibrations", i, sweep_calibrations[i]));
      if (sweep_failed[i]) begin
        beyond++;
      end else begin
        if (magnitude(sweep_residual_pct[i]) > worst_pct) worst_pct = magnitude(sweep_residual_pct[i]);
        if (magnitude(sweep_residual_steps[i]) > worst_steps) worst_steps = magnitude(sweep_residual_steps[i]);
      end
    end
    $display("code_minus_18 = %0d", sweep[0].bench.trim);
    $display("cal_fail_minus_18 = %0d", sweep[0].bench.cal_fail);
    $display("code_0 = %0d", sweep[180].bench.trim);
    $display("code_plus_18 = %0d", sweep[360].bench.trim);
    $display("cal_fail_plus_18 = %0d", sweep[360].bench.cal_fail);
    $display("sweep_beyond_trim = %0d", beyond);
    $display("worst_residual_pct = %0.4f", worst_pct);
    $display("worst_residual_steps = %0.4f", worst_steps);

    // a flip that the majority outvotes leaves the code; with one vote the verification
    // restarts the search, except on the two lowest bits, whose one-step error it cannot see
    restarts = 0;
    missed = 0;
    for (int i = 0; i < FLIP_CASES; i++) begin
      errors += flip_errors[i];
      if (flip_calibrations[i] != 1) fail($sformatf("flip %0d: no calibration", i));
      if (flip_verify_runs[i] > 1) restarts++;
      if (flip_code_off[i] != 0) begin
        missed++;
        $display("flip %0d leaves the code %0d steps off", i, flip_code_off[i]);
      end
    end
    $display("flip_restarts = %0d", restarts);
    $display("flip_codes_off = %0d", missed);

    errors += reads_errors + bias_errors + reset_errors + cosim_errors;
    $display("failures = %0d", errors);
    if (errors == 0) $display("PASS bench");
    else $display("FAIL bench");
    $finish;
  end

endmodule
