`timescale 1ns / 1ps

// one column: controller, model and the checkers that watch them
module column_bench #(
  parameter string       NAME = "column",
  parameter int          CASE = 0,
  parameter real         GAIN_ERROR = 0.0,
  parameter logic [63:0] FLIPS = '0,
  parameter logic [63:0] TRACK_FLIPS = '0,
  parameter bit          COSIM = 1'b0,
  // shortened from the shipped 2200 clocks in every case but the supply ramp, to keep the
  // bench short
  parameter int          BIAS_WAIT_CLOCKS = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       start,
  input  logic       mode,
  input  logic       recal,
  input  logic [4:0] votes,
  input  real        charge_v,
  input  real        temp_c,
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

  localparam int CAL_CYCLE = 24;
  localparam int MODE_CLOCKS = 16;

  logic [5:0] trim;
  logic [2:0] rd_sel;
  logic half, gain_hi, bal, az, latch, ref_step, rs, rst, tx;
  logic cal_done, cal_fail, busy, verify;
  logic comp, model_comp, flipping;
  real  out_v;

  // controller, directly or through the d_cosim wrapper's two vectors
  if (COSIM) begin : wrapped
    logic [11:0] ctrl_in;
    logic [21:0] ctrl_out;

    assign ctrl_in = {clk, rst_n, bias_ok, comp, start, mode, recal,
                      votes[0], votes[1], votes[2], votes[3], votes[4]};
    assign {trim[0], trim[1], trim[2], trim[3], trim[4], trim[5],
            half, gain_hi, bal, az, latch, rd_sel[0], rd_sel[1], rd_sel[2],
            ref_step, rs, rst, tx, cal_done, cal_fail, busy, verify} = ctrl_out;

    column_ctrl_cosim #(.BIAS_WAIT_CLOCKS(BIAS_WAIT_CLOCKS)) ctrl (.ctrl_in, .ctrl_out);
  end else begin : direct
    column_ctrl #(.BIAS_WAIT_CLOCKS(BIAS_WAIT_CLOCKS)) ctrl (
      .clk, .rst_n, .bias_ok, .comp, .start, .mode, .recal, .votes,
      .trim, .half, .gain_hi, .bal, .az, .latch, .rd_sel, .ref_step,
      .rs, .rst, .tx, .cal_done, .cal_fail, .busy, .verify
    );
  end

  column_model #(.GAIN_ERROR(GAIN_ERROR), .NOISE_SCALE(0.0)) model (
    .trim, .half, .gain_hi, .bal, .az, .latch, .ref_step, .rs, .rst, .tx, .rd_sel,
    .charge_v, .temp_c, .comp(model_comp), .out_v
  );

  task automatic fail(input string what);
    errors++;
    $display("error in %s %0d (gain error %0.1f%%) at %0t: %s", NAME, CASE, 100.0 * GAIN_ERROR,
             $realtime, what);
  endtask

  // decisions since the last reset or bias drop; the bench inverts those listed in FLIPS, and
  // those of the tracking steps listed in TRACK_FLIPS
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

  int track_decisions = 0;

  always @(negedge rst_n or negedge bias_ok) begin
    decisions = 0;
    verify_runs = 0;
    track_decisions = 0;
    flipping = 1'b0;
  end

  always @(posedge latch) begin
    if (rst_n && bias_ok && cal_done === 1'b0) begin
      flipping = (decisions < 64) ? FLIPS[decisions] : 1'b0;
      decisions++;
    end
  end

  always @(posedge verify) if (cal_done === 1'b0) verify_runs++;

  // quiet clocks after a reset or a bias drop, while the checkers stand down
  int quiet = 0;
  always @(negedge clk) begin
    if (!rst_n || !bias_ok) quiet = 4;
    else if (quiet > 0) quiet--;
  end

  function automatic bit standing_down();
    return quiet > 0 || !rst_n || !bias_ok;
  endfunction

  // every decision of the model, in calibration and in tracking, against the chord that the
  // reference search decides on
  int decision_checks = 0;
  always @(posedge latch) begin : decision_check
    bit expected;
    if (!standing_down() && rd_sel === 3'd3) begin
      expected = model.chord_gain(trim, half) > 10.0;
      #1;
      decision_checks++;
      if (model_comp !== expected)
        fail($sformatf("model decided %b at code %0d, half %b, against its chord gain %0.5f",
                       model_comp, trim, half, model.chord_gain(trim, half)));
    end
  end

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
      // the verification checks 2.5 steps above and 1.5 below the result, so a flipped
      // decision that it cannot see leaves the code at most two steps off
      if (cal_fail === 1'b0 && (code_off > 2 || code_off < -2))
        fail($sformatf("code %0d steps off without cal_fail", code_off));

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

  // start of the search: only after bias_ok has stayed high for the wait, however short the
  // drops before it; search_clocks runs from the first balance to cal_done
  int bias_high_clocks = 0;
  int searches = 0;
  int search_wait = 0;
  int search_clocks = 0;
  bit searching = 1'b0;
  logic previous_search_bal = 1'b0;

  always @(negedge bias_ok) bias_high_clocks = 0;

  always @(negedge clk) begin
    if (bias_ok === 1'b1) bias_high_clocks++;
    else bias_high_clocks = 0;
    if (!rst_n || bias_ok !== 1'b1) begin
      searching = 1'b0;
    end else if (!searching && cal_done === 1'b0 && bal === 1'b1 && previous_search_bal === 1'b0) begin
      searching = 1'b1;
      searches++;
      search_wait = bias_high_clocks;
      search_clocks = 0;
      if (bias_high_clocks < BIAS_WAIT_CLOCKS)
        fail($sformatf("search started %0d clocks after bias_ok rose, before the wait of %0d",
                       bias_high_clocks, BIAS_WAIT_CLOCKS));
    end
    if (searching && cal_done === 1'b0) search_clocks++;
    previous_search_bal = bal;
  end

  // calibration decision cycle: 6 clocks of balance at VB_cal, 7 more with the reset stored at
  // code 2, az open at clock 13, code 3 and the reference step from clock 14, latch at 22
  task automatic check_decision_point(input int k);
    if (bal !== (k < 6)) fail($sformatf("decision bal at clock %0d", k));
    if (rd_sel !== ((k < 6) ? 3'd1 : (k < 14) ? 3'd2 : 3'd3))
      fail($sformatf("decision rd_sel %0d at clock %0d", rd_sel, k));
    if (az !== (k < 13)) fail($sformatf("decision az at clock %0d", k));
    if (ref_step !== (k >= 14)) fail($sformatf("decision ref_step at clock %0d", k));
    if (latch !== (k == 22)) fail($sformatf("decision latch at clock %0d", k));
    if (rs !== 1'b1 || rst !== 1'b1 || gain_hi !== 1'b1 || tx !== 1'b0)
      fail($sformatf("pixel not in hard reset at decision clock %0d", k));
    if (busy !== 1'b1) fail($sformatf("busy low at decision clock %0d", k));
  endtask

  int cal_k = -1;
  logic [5:0] cycle_trim;
  logic cycle_half, cycle_verify;
  logic previous_bal = 1'b0;

  task automatic check_cal_point(input int k);
    check_decision_point(k);
    if (cal_done !== 1'b0) fail($sformatf("cal_done at calibration clock %0d", k));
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
          if (rd_sel !== 3'd1 || ref_step !== 1'b0) fail("next decision does not start at VB_cal");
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

  // reads and tracking steps, told apart by their first clock: a step starts at VB_cal
  int read_k = -1;
  int step_k = -1;
  logic read_mode;
  logic held_mode = 1'b1;
  logic [5:0] held_code = 6'd32;
  int mode_wait = 0;
  logic previous_busy = 1'b0;

  int steps = 0;
  int step_clocks = 0;
  int step_votes, step_entry, step_restore;
  logic [5:0] step_code;
  int step_up_high, step_down_high;

  always @(negedge rst_n) held_mode = 1'b1;

  // a read in the other mode first waits in hard reset, looking like its first clock
  task automatic check_mode_wait(input int k, input logic high_gain);
    if (rst !== 1'b1 || az !== 1'b1 || bal !== high_gain || tx !== 1'b0 || latch !== 1'b0
        || gain_hi !== high_gain || rd_sel !== (high_gain ? 3'd0 : 3'd4) || busy !== 1'b1)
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
    if (rs !== 1'b1 || rd_sel !== (high_gain ? 3'd0 : 3'd4) || ref_step !== 1'b0 || busy !== 1'b1
        || verify !== 1'b0)
      fail($sformatf("read rs, rd_sel, ref_step, busy or verify at clock %0d", k));
  endtask

  // distance of the held code's chord gain from 10, in steps of the trim on that side
  real worst_distance = 0.0;

  task automatic measure_distance();
    real gain, step, distance;
    if (held_code == 6'd0 || held_code == 6'd63) return;
    gain = model.chord_gain(held_code, 1'b1);
    if (gain > 10.0) step = gain - model.chord_gain(held_code - 1, 1'b1);
    else step = model.chord_gain(held_code + 1, 1'b1) - gain;
    distance = ((gain > 10.0) ? gain - 10.0 : 10.0 - gain) / step;
    if (distance > worst_distance) worst_distance = distance;
  endtask

  // the code a step must leave, from the reference decisions taken at its latches
  function automatic logic [5:0] step_result();
    bit up_high, down_high;
    up_high = 2 * step_up_high > step_votes;
    down_high = 2 * step_down_high > step_votes;
    if (!up_high && !down_high) return step_code + 6'd1;
    if (up_high && down_high) return step_code - 6'd1;
    return step_code;
  endfunction

  // a tracking step: from 1x a 16-clock wait into 10x at the held code, then the check one step
  // above and the check one step below with verify high, then from 1x the 16-clock wait back
  task automatic check_step_point(input int k);
    int checks, j;
    logic [5:0] expected;
    checks = 2 * step_votes * CAL_CYCLE;
    if (k < step_entry) begin
      if (gain_hi !== 1'b1 || rd_sel !== 3'd1 || bal !== 1'b1 || az !== 1'b1 || rst !== 1'b1
          || rs !== 1'b1 || tx !== 1'b0 || latch !== 1'b0 || ref_step !== 1'b0 || busy !== 1'b1
          || verify !== 1'b0 || trim !== step_code)
        fail($sformatf("step: wait into 10x at clock %0d", k));
    end else if (k < step_entry + checks) begin
      j = (k - step_entry) % CAL_CYCLE;
      expected = ((k - step_entry) < step_votes * CAL_CYCLE) ? step_code + 6'd1 : step_code - 6'd1;
      check_decision_point(j);
      if (trim !== expected || verify !== 1'b1)
        fail($sformatf("step: trim %0d, verify %b at check clock %0d, expected code %0d",
                       trim, verify, k - step_entry, expected));
    end else if (k < step_entry + checks + step_restore) begin
      check_mode_wait(k, 1'b0);
      if (verify !== 1'b0 || trim !== step_result()) fail($sformatf("step: wait back to 1x at clock %0d", k));
    end
    if (k <= step_entry + checks + step_restore) begin
      if (half !== 1'b1 || cal_done !== 1'b1) fail($sformatf("step: half or cal_done at clock %0d", k));
      if (k < step_entry + checks && cal_fail !== 1'b0) fail($sformatf("step: cal_fail at clock %0d", k));
    end
  endtask

  always @(posedge latch) begin : step_decision
    bit high;
    if (step_k >= 0 && cal_done === 1'b1) begin
      flipping = (track_decisions < 64) ? TRACK_FLIPS[track_decisions] : 1'b0;
      track_decisions++;
      high = (model.chord_gain(trim, half) > 10.0) ^ flipping;
      if (trim === step_code + 6'd1) step_up_high += high;
      else step_down_high += high;
    end
  end

  always @(negedge clk) begin
    if (standing_down()) begin
      read_k = -1;
      step_k = -1;
    end else begin
      if (read_k >= 0) read_k++;
      if (step_k >= 0) step_k++;
      if (read_k < 0 && step_k < 0 && busy === 1'b1 && previous_busy === 1'b0 && cal_done === 1'b1) begin
        if (rd_sel === 3'd1) begin
          if (cal_fail !== 1'b0) fail("tracking step after cal_fail");
          step_k = 0;
          step_code = held_code;
          step_votes = votes | 5'd1;
          step_entry = held_mode ? 0 : MODE_CLOCKS;
          step_restore = held_mode ? 0 : MODE_CLOCKS;
          step_up_high = 0;
          step_down_high = 0;
        end else begin
          read_k = 0;
          read_mode = mode;
          mode_wait = (mode != held_mode) ? MODE_CLOCKS : 0;
          held_mode = mode;
        end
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
      if (step_k >= 0) begin
        check_step_point(step_k);
        if (step_k == step_entry + 2 * step_votes * CAL_CYCLE + step_restore) begin
          if (busy !== 1'b0) fail("step: busy still high at its end");
          if (trim !== step_result())
            fail($sformatf("step from code %0d ends at %0d, expected %0d", step_code, trim, step_result()));
          if (cal_fail !== (step_result() == 6'd0 || step_result() == 6'd63))
            fail($sformatf("step ends at code %0d with cal_fail %b", trim, cal_fail));
          steps++;
          step_clocks = step_k;
          step_k = -1;
        end
      end
      if (cal_done === 1'b1 && verify === 1'b1 && step_k < 0)
        fail("verify high after calibration outside a tracking step");
      if (cal_done === 1'b1 && busy === 1'b0) held_code = trim;
      if (cal_done === 1'b1 && cal_fail === 1'b0) measure_distance();
    end
    previous_busy = busy;
  end

  // read value at the latch, from the model's gain at the calibrated code
  always @(posedge latch) begin : read_value
    real expected;
    if (rst_n && bias_ok && cal_done === 1'b1 && read_k >= 0) begin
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
      if (rd_sel > 3'd4) fail($sformatf("rd_sel %0d is no ladder level", rd_sel));
      if (cal_done !== 1'b1 && (rst !== 1'b1 || tx !== 1'b0 || rs !== 1'b1 || gain_hi !== 1'b1))
        fail("pixel left hard reset before calibration ended");
      if (ref_step === 1'b1 && rd_sel !== 3'd3) fail("ref_step without rd_sel = 3");
      if (cal_done === 1'b1 && half !== 1'b1) fail("half step open after calibration");
      if (cal_done === 1'b1 && busy === 1'b0
          && (rst !== 1'b1 || rs !== 1'b1 || gain_hi !== held_mode || tx !== 1'b0
              || rd_sel !== (held_mode ? 3'd0 : 3'd4)))
        fail("column not held in hard reset in the last read's mode between reads");
    end
  end

endmodule


module column_ctrl_tb;

  localparam real CLOCK_NS = 500.0;
  localparam int SHORT_WAIT = 20;
  localparam int SHIPPED_WAIT = 2200;
  localparam int MODE_CLOCKS = 16;
  localparam int TIMEOUT_CLOCKS = 2000;
  localparam int SWEEP = 361;
  localparam int FLIP_CASES = 16;

  // warm-up: the checks one step either side let the held gain drift one step from 10 before
  // the code moves, and a request for every kelvin adds at most 0.067 of the smallest trim step
  // (0.46% of gain, at -0.031%/K); the bench's temperature also rises during each step, whose
  // 144 clocks are far from negligible against 300, so it allows 1.1 steps
  localparam real WARM_KELVIN_PER_REQUEST = 1.0;
  localparam int  WARM_REQUEST_CLOCKS = 300;
  localparam real WARM_LIMIT_STEPS = 1.1;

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

  // columns that only calibrate share their controls, and their clock stops once they are done
  // so that the long cases run alone
  logic group_rst_n = 1'b0;
  logic group_bias_ok = 1'b0;
  logic group_running = 1'b1;
  wire  group_clk = clk & group_running;
  logic low = 1'b0;
  logic high = 1'b1;
  real  no_charge = 0.0;
  real  room = 27.0;

  // sweep of the starting gain error from -18% to +18% in 0.1% steps
  int   sweep_errors [SWEEP];
  int   sweep_calibrations [SWEEP];
  logic sweep_failed [SWEEP];
  real  sweep_residual_pct [SWEEP];
  real  sweep_residual_steps [SWEEP];

  for (genvar i = 0; i < SWEEP; i++) begin : sweep
    int decisions, verify_runs, reads_10x, reads_1x, code_off;
    column_bench #(.NAME("sweep"), .CASE(i), .GAIN_ERROR(-0.18 + 0.001 * i)) bench (
      .clk(group_clk), .rst_n(group_rst_n), .bias_ok(group_bias_ok), .start(low), .mode(high), .recal(low),
      .votes(5'd3), .charge_v(no_charge), .temp_c(room),
      .errors(sweep_errors[i]), .calibrations(sweep_calibrations[i]),
      .decisions, .verify_runs, .reads_10x, .reads_1x, .failed(sweep_failed[i]), .code_off,
      .residual_pct(sweep_residual_pct[i]), .residual_steps(sweep_residual_steps[i])
    );
  end

  // the same sweep with one vote: a noiseless column must never see the verification
  // contradict the search
  int   single_errors [SWEEP];
  int   single_calibrations [SWEEP];
  int   single_verify_runs [SWEEP];
  logic single_failed [SWEEP];

  for (genvar i = 0; i < SWEEP; i++) begin : single
    int decisions, reads_10x, reads_1x, code_off;
    real residual_pct, residual_steps;
    column_bench #(.NAME("single"), .CASE(i), .GAIN_ERROR(-0.18 + 0.001 * i)) bench (
      .clk(group_clk), .rst_n(group_rst_n), .bias_ok(group_bias_ok), .start(low), .mode(high), .recal(low),
      .votes(5'd1), .charge_v(no_charge), .temp_c(room),
      .errors(single_errors[i]), .calibrations(single_calibrations[i]),
      .decisions, .verify_runs(single_verify_runs[i]), .reads_10x, .reads_1x,
      .failed(single_failed[i]), .code_off, .residual_pct, .residual_steps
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
      .clk(group_clk), .rst_n(group_rst_n), .bias_ok(group_bias_ok), .start(low), .mode(high), .recal(low),
      .votes(VOTES), .charge_v(no_charge), .temp_c(room),
      .errors(flip_errors[i]), .calibrations(flip_calibrations[i]), .decisions,
      .verify_runs(flip_verify_runs[i]), .reads_10x, .reads_1x, .failed,
      .code_off(flip_code_off[i]),
      .residual_pct, .residual_steps
    );
  end

  // a flipped bit-1 decision with one vote where the result lies between codes 32.5 and 33
  // (gain error -0.1%): the search ends at 34 and the verification passes it
  int   skip_errors, skip_calibrations, skip_decisions, skip_verify_runs, skip_10x, skip_1x;
  logic skip_failed;
  int   skip_code_off;
  real  skip_residual_pct, skip_residual_steps;

  column_bench #(.NAME("bit1_skip"), .GAIN_ERROR(-0.001), .FLIPS(64'h1 << 4)) skip (
    .clk(group_clk), .rst_n(group_rst_n), .bias_ok(group_bias_ok), .start(low), .mode(high), .recal(low),
    .votes(5'd1), .charge_v(no_charge), .temp_c(room),
    .errors(skip_errors), .calibrations(skip_calibrations), .decisions(skip_decisions),
    .verify_runs(skip_verify_runs), .reads_10x(skip_10x), .reads_1x(skip_1x),
    .failed(skip_failed), .code_off(skip_code_off), .residual_pct(skip_residual_pct),
    .residual_steps(skip_residual_steps)
  );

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
    .recal(low), .votes(5'd3), .charge_v(reads_charge), .temp_c(room),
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
    .recal(low), .votes(5'd3), .charge_v(bias_charge), .temp_c(room),
    .errors(bias_errors), .calibrations(bias_calibrations), .decisions(bias_decisions),
    .verify_runs(bias_verify_runs), .reads_10x(bias_10x), .reads_1x(bias_1x),
    .failed(bias_failed), .code_off(bias_code_off), .residual_pct(bias_residual_pct), .residual_steps(bias_residual_steps)
  );

  // bias_ok rising and falling while the supplies ramp, with the shipped wait
  logic ramp_rst_n = 1'b0, ramp_bias_ok = 1'b0;
  int   ramp_errors, ramp_calibrations, ramp_decisions, ramp_verify_runs;
  int   ramp_10x, ramp_1x;
  logic ramp_failed;
  int   ramp_code_off;
  real  ramp_residual_pct, ramp_residual_steps;

  column_bench #(.NAME("ramp"), .GAIN_ERROR(0.04), .BIAS_WAIT_CLOCKS(SHIPPED_WAIT)) ramp (
    .clk, .rst_n(ramp_rst_n), .bias_ok(ramp_bias_ok), .start(low), .mode(high),
    .recal(low), .votes(5'd3), .charge_v(no_charge), .temp_c(room),
    .errors(ramp_errors), .calibrations(ramp_calibrations), .decisions(ramp_decisions),
    .verify_runs(ramp_verify_runs), .reads_10x(ramp_10x), .reads_1x(ramp_1x),
    .failed(ramp_failed), .code_off(ramp_code_off), .residual_pct(ramp_residual_pct), .residual_steps(ramp_residual_steps)
  );

  // reset in the middle of a calibration
  logic reset_rst_n = 1'b0, reset_bias_ok = 1'b0;
  int   reset_errors, reset_calibrations, reset_decisions, reset_verify_runs;
  int   reset_10x, reset_1x;
  logic reset_failed;
  int   reset_code_off;
  real  reset_residual_pct, reset_residual_steps;

  column_bench #(.NAME("reset"), .GAIN_ERROR(-0.12)) reset (
    .clk, .rst_n(reset_rst_n), .bias_ok(reset_bias_ok), .start(low), .mode(high), .recal(low),
    .votes(5'd3), .charge_v(no_charge), .temp_c(room),
    .errors(reset_errors), .calibrations(reset_calibrations), .decisions(reset_decisions),
    .verify_runs(reset_verify_runs), .reads_10x(reset_10x), .reads_1x(reset_1x),
    .failed(reset_failed), .code_off(reset_code_off), .residual_pct(reset_residual_pct), .residual_steps(reset_residual_steps)
  );

  // the d_cosim wrapper's vectors, with a calibration, a read in each mode and a step
  logic cosim_rst_n = 1'b0, cosim_bias_ok = 1'b0, cosim_start = 1'b0, cosim_mode = 1'b1;
  logic cosim_recal = 1'b0;
  real  cosim_charge = 0.0;
  int   cosim_errors, cosim_calibrations, cosim_decisions, cosim_verify_runs;
  int   cosim_10x, cosim_1x;
  logic cosim_failed;
  int   cosim_code_off;
  real  cosim_residual_pct, cosim_residual_steps;

  column_bench #(.NAME("cosim"), .GAIN_ERROR(0.09), .COSIM(1'b1)) cosim (
    .clk, .rst_n(cosim_rst_n), .bias_ok(cosim_bias_ok), .start(cosim_start), .mode(cosim_mode),
    .recal(cosim_recal), .votes(5'd3), .charge_v(cosim_charge), .temp_c(room),
    .errors(cosim_errors), .calibrations(cosim_calibrations), .decisions(cosim_decisions),
    .verify_runs(cosim_verify_runs), .reads_10x(cosim_10x), .reads_1x(cosim_1x),
    .failed(cosim_failed), .code_off(cosim_code_off), .residual_pct(cosim_residual_pct), .residual_steps(cosim_residual_steps)
  );

  // tracking steps with one vote: idle, in a read, after a 1x read, with a read request in the
  // same clock, and with bias_ok falling
  logic track_rst_n = 1'b0, track_bias_ok = 1'b0, track_start = 1'b0, track_mode = 1'b1;
  logic track_recal = 1'b0;
  real  track_charge = 0.02;
  int   track_errors, track_calibrations, track_decisions, track_verify_runs;
  int   track_10x, track_1x;
  logic track_failed;
  int   track_code_off;
  real  track_residual_pct, track_residual_steps;

  column_bench #(.NAME("track"), .GAIN_ERROR(0.05)) track (
    .clk, .rst_n(track_rst_n), .bias_ok(track_bias_ok), .start(track_start), .mode(track_mode),
    .recal(track_recal), .votes(5'd1), .charge_v(track_charge), .temp_c(room),
    .errors(track_errors), .calibrations(track_calibrations), .decisions(track_decisions),
    .verify_runs(track_verify_runs), .reads_10x(track_10x), .reads_1x(track_1x),
    .failed(track_failed), .code_off(track_code_off), .residual_pct(track_residual_pct), .residual_steps(track_residual_steps)
  );

  // flipped single-vote checks: the check above alone in the second step, which moves the code
  // up although it sits inside the checks, and both checks in the fourth, which leaves it
  logic steer_rst_n = 1'b0, steer_bias_ok = 1'b0, steer_recal = 1'b0;
  int   steer_errors, steer_calibrations, steer_decisions, steer_verify_runs;
  int   steer_10x, steer_1x;
  logic steer_failed;
  int   steer_code_off;
  real  steer_residual_pct, steer_residual_steps;

  column_bench #(.NAME("track_flips"), .GAIN_ERROR(0.0), .TRACK_FLIPS((64'h1 << 2) | (64'h3 << 6))) steer (
    .clk, .rst_n(steer_rst_n), .bias_ok(steer_bias_ok), .start(low), .mode(high),
    .recal(steer_recal), .votes(5'd1), .charge_v(no_charge), .temp_c(room),
    .errors(steer_errors), .calibrations(steer_calibrations), .decisions(steer_decisions),
    .verify_runs(steer_verify_runs), .reads_10x(steer_10x), .reads_1x(steer_1x),
    .failed(steer_failed), .code_off(steer_code_off), .residual_pct(steer_residual_pct), .residual_steps(steer_residual_steps)
  );

  // the shipped vote count: calibration and step durations
  logic slow_rst_n = 1'b0, slow_bias_ok = 1'b0, slow_start = 1'b0, slow_mode = 1'b1;
  logic slow_recal = 1'b0;
  real  slow_charge = 0.02;
  int   slow_errors, slow_calibrations, slow_decisions, slow_verify_runs;
  int   slow_10x, slow_1x;
  logic slow_failed;
  int   slow_code_off;
  real  slow_residual_pct, slow_residual_steps;

  column_bench #(.NAME("votes_19"), .GAIN_ERROR(-0.02)) slow (
    .clk, .rst_n(slow_rst_n), .bias_ok(slow_bias_ok), .start(slow_start), .mode(slow_mode),
    .recal(slow_recal), .votes(5'd19), .charge_v(slow_charge), .temp_c(room),
    .errors(slow_errors), .calibrations(slow_calibrations), .decisions(slow_decisions),
    .verify_runs(slow_verify_runs), .reads_10x(slow_10x), .reads_1x(slow_1x),
    .failed(slow_failed), .code_off(slow_code_off), .residual_pct(slow_residual_pct), .residual_steps(slow_residual_steps)
  );

  // warm-up from -40 to 105 C at the landed slope, with a 10x read and a request each interval
  logic warm_rst_n = 1'b0, warm_bias_ok = 1'b0, warm_start = 1'b0, warm_recal = 1'b0;
  logic warming = 1'b0;
  real  warm_temp = -40.0;
  real  warm_charge = 0.02;
  int   warm_errors, warm_calibrations, warm_decisions, warm_verify_runs;
  int   warm_10x, warm_1x;
  logic warm_failed;
  int   warm_code_off;
  real  warm_residual_pct, warm_residual_steps;

  column_bench #(.NAME("warm"), .GAIN_ERROR(0.0)) warm (
    .clk, .rst_n(warm_rst_n), .bias_ok(warm_bias_ok), .start(warm_start), .mode(high),
    .recal(warm_recal), .votes(5'd3), .charge_v(warm_charge), .temp_c(warm_temp),
    .errors(warm_errors), .calibrations(warm_calibrations), .decisions(warm_decisions),
    .verify_runs(warm_verify_runs), .reads_10x(warm_10x), .reads_1x(warm_1x),
    .failed(warm_failed), .code_off(warm_code_off), .residual_pct(warm_residual_pct), .residual_steps(warm_residual_steps)
  );

  always @(negedge clk)
    if (warming) warm_temp = (warm_temp + WARM_KELVIN_PER_REQUEST / WARM_REQUEST_CLOCKS > 105.0)
                             ? 105.0 : warm_temp + WARM_KELVIN_PER_REQUEST / WARM_REQUEST_CLOCKS;

  // steps that reach the ends of the trim: calibrated at 59 when cold and heated, and at 5
  // when hot and cooled
  logic top_rst_n = 1'b0, top_bias_ok = 1'b0, top_recal = 1'b0;
  real  top_temp = -40.0;
  int   top_errors, top_calibrations, top_decisions, top_verify_runs;
  int   top_10x, top_1x;
  logic top_failed;
  int   top_code_off;
  real  top_residual_pct, top_residual_steps;

  column_bench #(.NAME("top"), .GAIN_ERROR(-0.15)) top (
    .clk, .rst_n(top_rst_n), .bias_ok(top_bias_ok), .start(low), .mode(high),
    .recal(top_recal), .votes(5'd3), .charge_v(no_charge), .temp_c(top_temp),
    .errors(top_errors), .calibrations(top_calibrations), .decisions(top_decisions),
    .verify_runs(top_verify_runs), .reads_10x(top_10x), .reads_1x(top_1x),
    .failed(top_failed), .code_off(top_code_off), .residual_pct(top_residual_pct), .residual_steps(top_residual_steps)
  );

  logic bottom_rst_n = 1'b0, bottom_bias_ok = 1'b0, bottom_recal = 1'b0;
  real  bottom_temp = 105.0;
  int   bottom_errors, bottom_calibrations, bottom_decisions, bottom_verify_runs;
  int   bottom_10x, bottom_1x;
  logic bottom_failed;
  int   bottom_code_off;
  real  bottom_residual_pct, bottom_residual_steps;

  column_bench #(.NAME("bottom"), .GAIN_ERROR(0.22)) bottom (
    .clk, .rst_n(bottom_rst_n), .bias_ok(bottom_bias_ok), .start(low), .mode(high),
    .recal(bottom_recal), .votes(5'd3), .charge_v(no_charge), .temp_c(bottom_temp),
    .errors(bottom_errors), .calibrations(bottom_calibrations), .decisions(bottom_decisions),
    .verify_runs(bottom_verify_runs), .reads_10x(bottom_10x), .reads_1x(bottom_1x),
    .failed(bottom_failed), .code_off(bottom_code_off), .residual_pct(bottom_residual_pct), .residual_steps(bottom_residual_steps)
  );

  // sequences; every wait is bounded by a clock count
  task automatic run_group();
    clocks(3);
    group_rst_n = 1'b1;
    group_bias_ok = 1'b1;
    clocks(800);
    group_running = 1'b0;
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
    if (reads.gain_hi !== 1'b0 || reads.rd_sel !== 3'd4) fail("reads: 1x not held after a 1x read");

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
    if (count < SHORT_WAIT + 2 || count > SHORT_WAIT + 3)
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

  // a 1 ms ramp is 2000 clocks; bias_ok trips early, chatters, drops for less than a clock
  // between two edges, and falls once more just before the wait would have ended
  task automatic run_ramp();
    int count;
    clocks(3);
    ramp_rst_n = 1'b1;
    clocks(400);
    ramp_bias_ok = 1'b1;
    clocks(300);
    ramp_bias_ok = 1'b0;
    clocks(2);
    ramp_bias_ok = 1'b1;
    clocks(1500);
    #50 ramp_bias_ok = 1'b0;
    #100 ramp_bias_ok = 1'b1;
    clocks(SHIPPED_WAIT - 100);
    ramp_bias_ok = 1'b0;
    clocks(1);
    if (ramp.searches != 0) fail("ramp: search started before bias_ok stayed high for the wait");
    ramp_bias_ok = 1'b1;
    for (count = 0; count < SHIPPED_WAIT + 100 && ramp.bal !== 1'b1; count++) clocks(1);
    $display("ramp_wait_clocks = %0d", count);
    if (count < SHIPPED_WAIT + 2 || count > SHIPPED_WAIT + 3)
      fail($sformatf("ramp: search started %0d clocks after bias_ok rose for good", count));
    for (count = 0; count < TIMEOUT_CLOCKS && ramp.cal_done !== 1'b1; count++) clocks(1);
    if (ramp.cal_done !== 1'b1 || ramp_calibrations != 1 || ramp.searches != 1)
      fail("ramp: no single calibration after the ramp");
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
        || reset.rd_sel !== 3'd0 || reset.ref_step !== 1'b0 || reset.verify !== 1'b0)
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
    cosim_recal = 1'b1;
    clocks(1);
    cosim_recal = 1'b0;
    clocks(200);
    if (cosim_calibrations != 1 || cosim_10x != 1 || cosim_1x != 1 || cosim.steps != 1)
      fail("cosim: calibration, reads and step through the wrapper not all seen");
  endtask

  int step_10x_single, step_1x_single, step_10x_shipped, step_1x_shipped;

  task automatic request_track();
    track_recal = 1'b1;
    clocks(1);
    track_recal = 1'b0;
  endtask

  task automatic start_track();
    track_start = 1'b1;
    clocks(1);
    track_start = 1'b0;
  endtask

  task automatic run_track();
    int count;
    clocks(3);
    track_rst_n = 1'b1;
    track_bias_ok = 1'b1;

    // a request during the calibration is not taken
    clocks(60);
    request_track();
    for (count = 0; count < TIMEOUT_CLOCKS && track.cal_done !== 1'b1; count++) clocks(1);
    if (track.cal_done !== 1'b1) fail("track: calibration did not end");
    for (count = 0; count < 100; count++) begin
      if (track.busy !== 1'b0) fail("track: a request during the calibration was taken");
      clocks(1);
    end

    // idle in 10x
    request_track();
    clocks(80);
    if (track.steps != 1) fail($sformatf("track: %0d steps after a request in 10x", track.steps));
    step_10x_single = track.step_clocks;

    // a request in the middle of a 10x read waits for the read's end
    start_track();
    clocks(10);
    request_track();
    clocks(10);
    if (track.steps != 1 || track.read_k < 0) fail("track: a request cut into a read");
    clocks(80);
    if (track.steps != 2 || track_10x != 1) fail("track: no step after the read");

    // after a 1x read the step leaves 1x and restores it with its wait; the next 1x read starts
    // without a mode change, which the read checker sees
    track_mode = 1'b0;
    track_charge = 0.3;
    start_track();
    clocks(50);
    request_track();
    clocks(100);
    if (track.steps != 3) fail("track: no step after a 1x read");
    step_1x_single = track.step_clocks;
    if (track.gain_hi !== 1'b0 || track.rd_sel !== 3'd4 || track.busy !== 1'b0)
      fail("track: 1x not restored after the step");
    start_track();
    clocks(30);
    if (track_1x != 2) fail("track: the 1x read after the step");

    // a read request and a request in the same clock: the read goes first
    track_start = 1'b1;
    track_recal = 1'b1;
    clocks(1);
    track_start = 1'b0;
    track_recal = 1'b0;
    clocks(10);
    if (track.read_k < 0 || track.steps != 3) fail("track: the read did not go first");
    clocks(110);
    if (track_1x != 3 || track.steps != 4) fail("track: no step after the read that went first");

    // bias_ok falls during a step; the calibration starts again and the request is gone
    request_track();
    clocks(30);
    if (track.busy !== 1'b1 || track.verify !== 1'b1) fail("track: no step running");
    track_bias_ok = 1'b0;
    clocks(4);
    if (track.cal_done !== 1'b0 || track.trim !== 6'd32 || track.busy !== 1'b1
        || track.verify !== 1'b0 || track.half !== 1'b0 || track.bal !== 1'b0)
      fail("track: step not abandoned when bias_ok fell");
    track_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && track.cal_done !== 1'b1; count++) clocks(1);
    if (track.cal_done !== 1'b1) fail("track: no calibration after the drop");
    for (count = 0; count < 100; count++) begin
      if (track.busy !== 1'b0) fail("track: the abandoned step ran after the calibration");
      clocks(1);
    end
    if (track.steps != 4 || track_calibrations != 2) fail("track: steps or calibrations after the drop");
  endtask

  task automatic run_steer();
    int count;
    logic [5:0] codes [5];
    clocks(3);
    steer_rst_n = 1'b1;
    steer_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && steer.cal_done !== 1'b1; count++) clocks(1);
    if (steer.cal_done !== 1'b1) fail("track_flips: calibration did not end");
    clocks(5);
    codes[0] = steer.trim;
    for (int step = 1; step <= 4; step++) begin
      steer_recal = 1'b1;
      clocks(1);
      steer_recal = 1'b0;
      clocks(60);
      codes[step] = steer.trim;
    end
    $display("track_flip_codes = %0d %0d %0d %0d %0d", codes[0], codes[1], codes[2], codes[3], codes[4]);
    if (steer.steps != 4 || codes[1] != codes[0] || codes[2] != codes[0] + 6'd1 || codes[3] != codes[2]
        || codes[4] != codes[2])
      fail("track_flips: codes after the flipped checks");
  endtask

  task automatic run_slow();
    int count;
    clocks(3);
    slow_rst_n = 1'b1;
    slow_bias_ok = 1'b1;
    for (count = 0; count < 5000 && slow.cal_done !== 1'b1; count++) clocks(1);
    if (slow.cal_done !== 1'b1) fail("votes_19: calibration did not end");
    clocks(5);
    slow_recal = 1'b1;
    clocks(1);
    slow_recal = 1'b0;
    clocks(1000);
    step_10x_shipped = slow.step_clocks;
    slow_mode = 1'b0;
    slow_start = 1'b1;
    clocks(1);
    slow_start = 1'b0;
    clocks(50);
    slow_recal = 1'b1;
    clocks(1);
    slow_recal = 1'b0;
    clocks(1000);
    step_1x_shipped = slow.step_clocks;
    if (slow_calibrations != 1 || slow.steps != 2 || slow_1x != 1) fail("votes_19: calibration, read or steps");
  endtask

  int warm_requests, warm_cold_code;

  task automatic run_warm();
    int count, hot;
    clocks(3);
    warm_rst_n = 1'b1;
    warm_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && warm.cal_done !== 1'b1; count++) clocks(1);
    if (warm.cal_done !== 1'b1) fail("warm: calibration did not end");
    clocks(5);
    warm_cold_code = warm.trim;

    // each interval a 10x read and a request; five more intervals once at 105 C
    warming = 1'b1;
    warm_requests = 0;
    hot = 0;
    for (count = 0; count < 200 && hot < 5; count++) begin
      if (warm_temp >= 105.0) hot++;
      warm_start = 1'b1;
      clocks(1);
      warm_start = 1'b0;
      clocks(39);
      warm_recal = 1'b1;
      clocks(1);
      warm_recal = 1'b0;
      warm_requests++;
      clocks(WARM_REQUEST_CLOCKS - 41);
    end
    warming = 1'b0;
    clocks(200);
    if (warm.steps != warm_requests || warm_10x != warm_requests)
      fail($sformatf("warm: %0d steps and %0d reads for %0d requests", warm.steps, warm_10x, warm_requests));
    if (warm.worst_distance > WARM_LIMIT_STEPS)
      fail($sformatf("warm: the held gain went %0.3f steps from 10", warm.worst_distance));
    if (warm.cal_fail !== 1'b0) fail("warm: cal_fail");
  endtask

  // requests at a fixed temperature change each until the code reaches the end of the trim;
  // a request after cal_fail is not taken
  task automatic run_top();
    int count, steps;
    clocks(3);
    top_rst_n = 1'b1;
    top_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && top.cal_done !== 1'b1; count++) clocks(1);
    if (top.cal_done !== 1'b1 || top.cal_fail !== 1'b0) fail("top: calibration did not end well");
    $display("top_code_cold = %0d", top.trim);
    clocks(5);
    for (count = 0; count < 60 && top.cal_fail !== 1'b1; count++) begin
      top_temp = (top_temp + 3.0 > 105.0) ? 105.0 : top_temp + 3.0;
      top_recal = 1'b1;
      clocks(1);
      top_recal = 1'b0;
      clocks(200);
    end
    if (top.cal_fail !== 1'b1 || top.trim !== 6'd63 || top.cal_done !== 1'b1 || top.busy !== 1'b0)
      fail($sformatf("top: code %0d, cal_fail %b after heating", top.trim, top.cal_fail));
    steps = top.steps;
    top_recal = 1'b1;
    clocks(1);
    top_recal = 1'b0;
    for (count = 0; count < 100; count++) begin
      if (top.busy !== 1'b0) fail("top: a request was taken after cal_fail");
      clocks(1);
    end
    if (top.steps != steps || top.trim !== 6'd63 || top.cal_fail !== 1'b1) fail("top: state after cal_fail");
  endtask

  task automatic run_bottom();
    int count, steps;
    clocks(3);
    bottom_rst_n = 1'b1;
    bottom_bias_ok = 1'b1;
    for (count = 0; count < TIMEOUT_CLOCKS && bottom.cal_done !== 1'b1; count++) clocks(1);
    if (bottom.cal_done !== 1'b1 || bottom.cal_fail !== 1'b0) fail("bottom: calibration did not end well");
    $display("bottom_code_hot = %0d", bottom.trim);
    clocks(5);
    for (count = 0; count < 60 && bottom.cal_fail !== 1'b1; count++) begin
      bottom_temp = (bottom_temp - 3.0 < -40.0) ? -40.0 : bottom_temp - 3.0;
      bottom_recal = 1'b1;
      clocks(1);
      bottom_recal = 1'b0;
      clocks(200);
    end
    if (bottom.cal_fail !== 1'b1 || bottom.trim !== 6'd0 || bottom.cal_done !== 1'b1 || bottom.busy !== 1'b0)
      fail($sformatf("bottom: code %0d, cal_fail %b after cooling", bottom.trim, bottom.cal_fail));
    steps = bottom.steps;
    bottom_recal = 1'b1;
    clocks(1);
    bottom_recal = 1'b0;
    for (count = 0; count < 100; count++) begin
      if (bottom.busy !== 1'b0) fail("bottom: a request was taken after cal_fail");
      clocks(1);
    end
    if (bottom.steps != steps || bottom.trim !== 6'd0 || bottom.cal_fail !== 1'b1) fail("bottom: state after cal_fail");
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  initial begin
    real worst_pct, worst_steps;
    int beyond, restarts, missed, contradictions;
    $timeformat(-6, 3, " us", 0);

    fork
      run_group();
      run_reads();
      run_bias();
      run_ramp();
      run_reset();
      run_cosim();
      run_track();
      run_steer();
      run_slow();
      run_warm();
      run_top();
      run_bottom();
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

    // one vote, no noise: a verification that contradicts the search restarts it or fails it
    contradictions = 0;
    for (int i = 0; i < SWEEP; i++) begin
      errors += single_errors[i];
      if (single_calibrations[i] != 1)
        fail($sformatf("single-vote sweep %0d: %0d calibrations", i, single_calibrations[i]));
      if (single_verify_runs[i] > 1 || (single_failed[i] && single_verify_runs[i] > 0))
        contradictions++;
    end
    $display("single_vote_contradictions = %0d", contradictions);
    if (contradictions != 0) fail($sformatf("%0d single-vote calibrations contradicted", contradictions));

    // a flip that the majority outvotes leaves the code; with one vote the verification
    // restarts the search, except on the two lowest bits, whose error of one or two steps it
    // cannot see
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

    // the flipped bit-1 decision ends at 34 for 32, two steps off, and no further
    errors += skip_errors;
    $display("bit1_flip_code = %0d", skip.trim);
    $display("bit1_flip_steps_off = %0d", skip_code_off);
    if (skip_calibrations != 1 || skip.trim !== 6'd34 || skip_code_off != 2 || skip.cal_fail !== 1'b0
        || skip_verify_runs != 1)
      fail($sformatf("bit-1 flip: code %0d, %0d steps off, cal_fail %b; expected 34, 2 and 0",
                     skip.trim, skip_code_off, skip.cal_fail));

    // durations in clocks of 500 ns
    $display("calibration_clocks_1_vote = %0d", single[180].bench.search_clocks);
    $display("calibration_clocks_19_votes = %0d", slow.search_clocks);
    $display("step_clocks_10x_1_vote = %0d", step_10x_single);
    $display("step_clocks_1x_1_vote = %0d", step_1x_single);
    $display("step_clocks_10x_19_votes = %0d", step_10x_shipped);
    $display("step_clocks_1x_19_votes = %0d", step_1x_shipped);

    $display("warm_requests = %0d", warm_requests);
    $display("warm_code_cold = %0d", warm_cold_code);
    $display("warm_code_hot = %0d", warm.trim);
    $display("tracking_worst_steps = %0.3f", warm.worst_distance);

    errors += reads_errors + bias_errors + ramp_errors + reset_errors + cosim_errors + track_errors
              + steer_errors + slow_errors + warm_errors + top_errors + bottom_errors;
    $display("failures = %0d", errors);
    if (errors == 0) $display("PASS bench");
    else $display("FAIL bench");
    $finish;
  end

endmodule
