`timescale 1ns / 1ps

module column_ctrl_tb;

  localparam real CLOCK_NS = 500.0;
  localparam real TRIM_STEP = 0.007;
  localparam int CAL_CYCLE = 21;
  localparam int CAL_DECISIONS = 15;
  localparam int WAIT_CLOCKS = 20;
  localparam int CAL_TIMEOUT = 600;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bias_ok = 1'b0;
  logic comp = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b1;

  logic [5:0] trim;
  logic [1:0] rd_sel;
  logic half, gain_hi, bal, az, latch, ref_step, rs, rst, tx;
  logic cal_done, cal_fail, busy, verify_comp;

  column_ctrl dut (
    .clk, .rst_n, .bias_ok, .comp, .start, .mode,
    .trim, .half, .gain_hi, .bal, .az, .latch, .rd_sel, .ref_step,
    .rs, .rst, .tx, .cal_done, .cal_fail, .busy, .verify_comp
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  int errors = 0;

  task automatic fail(input string what);
    errors++;
    $display("error at %0t: %s", $realtime, what);
  endtask

  // column stand-in
  real gain_start = 10.0;
  logic [31:0] flip_mask = '0;
  int decisions = 0;
  logic comp_next;

  function automatic real column_gain();
    return gain_start * (1.0 + TRIM_STEP * ($itor(trim) - 32.0) + (half ? 0.5 * TRIM_STEP : 0.0));
  endfunction

  // the comparator decides on the rising edge of latch and holds until the next one;
  // a calibration latch outside the rd_sel = 2 window gives x, so the code is spoilt
  always @(posedge latch) begin
    if (!cal_done && !(rd_sel == 2'd2 && ref_step && !az && !bal)) comp_next = 1'bx;
    else comp_next = (column_gain() > 10.0) ^ (decisions < 32 ? flip_mask[decisions] : 1'b0);
    if (!cal_done) decisions++;
    #50 comp = comp_next;
  end

  // reference code, the largest one whose gain is not above 10
  function automatic int expected_code(input real gain0);
    int code = 0;
    for (int c = 0; c < 64; c++)
      if (gain0 * (1.0 + TRIM_STEP * (c - 32)) <= 10.0) code = c;
    return code;
  endfunction

  // quiet clocks after a reset or a bias drop, while the checkers stand down
  int quiet = 0;
  always @(negedge clk) begin
    if (!rst_n || !bias_ok) quiet = 4;
    else if (quiet > 0) quiet--;
  end

  function automatic bit standing_down();
    return quiet > 0 || !rst_n || !bias_ok;
  endfunction

  // calibration cycle checker
  int cal_k = -1;
  int cycles_checked = 0;
  logic [5:0] cycle_trim;
  logic cycle_half;
  logic previous_bal = 1'b0;

  task automatic check_cal_point(input int k);
    logic [1:0] rd_expected;
    rd_expected = (k < 12) ? 2'd1 : 2'd2;
    if (bal !== (k < 6)) fail($sformatf("calibration bal at clock %0d", k));
    if (rd_sel !== rd_expected) fail($sformatf("calibration rd_sel %0d at clock %0d", rd_sel, k));
    if (az !== (k <= 10)) fail($sformatf("calibration az at clock %0d", k));
    if (ref_step !== (k >= 12)) fail($sformatf("calibration ref_step at clock %0d", k));
    if (latch !== (k == 20)) fail($sformatf("calibration latch at clock %0d", k));
    if (rs !== 1'b1 || rst !== 1'b1 || gain_hi !== 1'b1 || tx !== 1'b0)
      fail($sformatf("pixel not in hard reset at calibration clock %0d", k));
    if (busy !== 1'b1 || cal_done !== 1'b0) fail($sformatf("status at calibration clock %0d", k));
    if (trim !== cycle_trim || half !== cycle_half)
      fail($sformatf("trim changed inside a decision at clock %0d", k));
  endtask

  always @(negedge clk) begin
    if (standing_down()) begin
      cal_k = -1;
    end else begin
      if (cal_k >= 0) cal_k++;
      if (cal_k == CAL_CYCLE) begin
        cycles_checked++;
        if (bal === 1'b1 && cal_done === 1'b0) begin
          if (rd_sel !== 2'd1 || ref_step !== 1'b0) fail("next decision does not start at VB_cal");
          cal_k = 0;
        end else begin
          if (!(cal_done === 1'b1 && busy === 1'b0 && bal === 1'b0))
            fail("calibration neither goes on nor ends after a decision");
          cal_k = -1;
        end
      end else if (cal_k < 0 && bal === 1'b1 && previous_bal === 1'b0 && cal_done === 1'b0) begin
        cal_k = 0;
      end
      if (cal_k == 0) begin
        cycle_trim = trim;
        cycle_half = half;
      end
      if (cal_k >= 0) check_cal_point(cal_k);
    end
    previous_bal = bal;
  end

  // read checker
  int read_k = -1;
  int reads_checked = 0;
  int reads_10x = 0;
  int reads_1x = 0;
  logic read_mode;
  logic held_mode = 1'b1;
  int mode_wait = 0;
  logic previous_busy = 1'b0;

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
    if (rs !== 1'b1 || rd_sel !== (high_gain ? 2'd0 : 2'd3) || ref_step !== 1'b0 || busy !== 1'b1)
      fail($sformatf("read rs, rd_sel, ref_step or busy at clock %0d", k));
  endtask

  always @(negedge clk) begin
    if (standing_down()) begin
      read_k = -1;
    end else begin
      if (read_k >= 0) read_k++;
      if (read_k < 0 && busy === 1'b1 && previous_busy === 1'b0 && cal_done === 1'b1) begin
        read_k = 0;
        read_mode = mode;
        mode_wait = (mode != held_mode) ? 16 : 0;
        held_mode = mode;
      end
      if (read_k >= 0) begin
        if (read_k < mode_wait) check_mode_wait(read_k, read_mode);
        else check_read_point(read_k - mode_wait, read_mode);
        if (read_k == (read_mode ? 24 : 17) + mode_wait) begin
          reads_checked++;
          if (read_mode) reads_10x++;
          else reads_1x++;
          read_k = -1;
        end
      end
    end
    previous_busy = busy;
  end

  // rules that hold at every clock
  always @(negedge clk) begin
    if (!standing_down()) begin
      if ((^{trim, half, gain_hi, bal, az, latch, rd_sel, ref_step, rs, rst, tx,
             cal_done, cal_fail, busy, verify_comp}) === 1'bx)
        fail("unknown output");
      if (cal_done !== 1'b1 && (rst !== 1'b1 || tx !== 1'b0 || rs !== 1'b1 || gain_hi !== 1'b1))
        fail("pixel left hard reset before calibration ended");
      if (ref_step === 1'b1 && rd_sel !== 2'd2) fail("ref_step without rd_sel = 2");
      if (cal_done === 1'b1 && busy === 1'b0
          && (rst !== 1'b1 || rs !== 1'b1 || gain_hi !== held_mode || tx !== 1'b0))
        fail("column not held in hard reset between reads");
    end
  end

  // stimulus helpers
  task automatic power_up(input real error_pct);
    rst_n = 1'b0;
    bias_ok = 1'b0;
    start = 1'b0;
    mode = 1'b1;
    flip_mask = '0;
    gain_start = 10.0 * (1.0 + error_pct / 100.0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    bias_ok = 1'b1;
    decisions = 0;
  endtask

  task automatic wait_calibrated(output bit done);
    int clocks = 0;
    while (cal_done !== 1'b1 && clocks < CAL_TIMEOUT) begin
      @(negedge clk);
      clocks++;
    end
    done = (cal_done === 1'b1);
    if (!done) fail("calibration did not end");
  endtask

  task automatic wait_decisions(input int count);
    int clocks = 0;
    while (decisions < count && clocks < CAL_TIMEOUT) begin
      @(negedge clk);
      clocks++;
    end
    if (decisions < count) fail($sformatf("decision %0d never came", count));
  endtask

  task automatic expect_result(input string label, input int code, input logic failed);
    if (trim !== 6'(code)) fail($sformatf("%s: code %0d, expected %0d", label, trim, code));
    if (cal_fail !== failed) fail($sformatf("%s: cal_fail %b, expected %b", label, cal_fail, failed));
    if (half !== 1'b1) fail($sformatf("%s: half-step segment open", label));
    if (busy !== 1'b0) fail($sformatf("%s: busy after calibration", label));
    if (decisions != CAL_DECISIONS)
      fail($sformatf("%s: %0d decisions, expected %0d", label, decisions, CAL_DECISIONS));
    if (verify_comp !== (column_gain() > 10.0))
      fail($sformatf("%s: verify_comp %b does not hold the last decision", label, verify_comp));
  endtask

  // tests
  task automatic test_known();
    real error_pct[3] = '{-18.0, 0.0, 18.0};
    int code[3] = '{63, 32, 10};
    logic failed[3] = '{1'b1, 1'b0, 1'b0};
    bit done;
    for (int i = 0; i < 3; i++) begin
      power_up(error_pct[i]);
      wait_calibrated(done);
      expect_result($sformatf("start error %0.1f%%", error_pct[i]), code[i], failed[i]);
      $display("code_%0d = %0d", i, trim);
    end
    if (cycles_checked < 3 * CAL_DECISIONS) fail("decision cycles not checked");
  endtask

  task automatic test_sweep();
    real worst = 0.0;
    real worst_steps = 0.0;
    real worst_error = 0.0;
    real residual, half_step;
    bit done;
    for (int tenths = -180; tenths <= 180; tenths++) begin
      power_up(tenths / 10.0);
      wait_calibrated(done);
      if (trim !== 6'(expected_code(gain_start)))
        fail($sformatf("start error %0.1f%%: code %0d, expected %0d", tenths / 10.0, trim,
                       expected_code(gain_start)));
      residual = column_gain() - 10.0;
      half_step = 0.5 * TRIM_STEP * gain_start;
      if (residual < 0.0) residual = -residual;
      if (residual > half_step * (1.0 + 1e-9))
        fail($sformatf("start error %0.1f%%: residual %0.4f beyond half a step", tenths / 10.0,
                       residual));
      if (residual * 10.0 > worst) begin
        worst = residual * 10.0;
        worst_error = tenths / 10.0;
      end
      if (residual / (2.0 * half_step) > worst_steps) worst_steps = residual / (2.0 * half_step);
    end
    $display("worst_residual_pct = %0.4f", worst);
    $display("worst_residual_steps = %0.4f", worst_steps);
    $display("worst_start_error_pct = %0.1f", worst_error);
  endtask

  task automatic test_bias_late();
    int clocks;
    bit done;
    power_up(5.0);
    bias_ok = 1'b0;
    repeat (200) @(negedge clk);
    if (bal !== 1'b0 || decisions != 0) fail("calibration ran without bias_ok");

    // a short drop inside the wait restarts it
    bias_ok = 1'b1;
    repeat (12) @(negedge clk);
    bias_ok = 1'b0;
    @(negedge clk);
    bias_ok = 1'b1;
    clocks = 0;
    while (bal !== 1'b1 && clocks < 100) begin
      @(negedge clk);
      clocks++;
    end
    $display("bias_wait_clocks = %0d", clocks);
    // two of the clocks are the synchroniser on bias_ok
    if (clocks < WAIT_CLOCKS + 2 || clocks > WAIT_CLOCKS + 3)
      fail($sformatf("calibration started %0d clocks after bias_ok", clocks));
    wait_calibrated(done);
    expect_result("late bias_ok", expected_code(gain_start), 1'b0);
  endtask

  task automatic test_bias_drop();
    bit done;
    power_up(18.0);
    wait_decisions(6);
    bias_ok = 1'b0;
    gain_start = 10.0 * (1.0 - 0.05);
    repeat (4) @(negedge clk);
    if (cal_done !== 1'b0 || trim !== 6'd32 || bal !== 1'b0) fail("calibration not abandoned");
    bias_ok = 1'b1;
    decisions = 0;
    wait_calibrated(done);
    expect_result("bias_ok drop during calibration", 39, 1'b0);

    // a drop after the end starts a new calibration too
    repeat (5) @(negedge clk);
    bias_ok = 1'b0;
    gain_start = 10.0 * (1.0 + 0.05);
    repeat (4) @(negedge clk);
    if (cal_done !== 1'b0 || busy !== 1'b1) fail("cal_done kept after bias_ok fell");
    bias_ok = 1'b1;
    decisions = 0;
    wait_calibrated(done);
    expect_result("bias_ok drop after calibration", 25, 1'b0);
  endtask

  task automatic test_reset_mid();
    bit done;
    power_up(-10.0);
    wait_decisions(8);
    @(posedge clk);
    #120;
    rst_n = 1'b0;
    #1;
    if (trim !== 6'd32 || half !== 1'b0 || cal_done !== 1'b0 || cal_fail !== 1'b0
        || busy !== 1'b1 || rs !== 1'b1 || rst !== 1'b1 || gain_hi !== 1'b1
        || tx !== 1'b0 || bal !== 1'b0 || az !== 1'b0 || latch !== 1'b0
        || rd_sel !== 2'd0 || ref_step !== 1'b0 || verify_comp !== 1'b0)
      fail("outputs not at their reset values as soon as rst_n fell");
    gain_start = 10.0 * (1.0 + 0.1);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    decisions = 0;
    wait_calibrated(done);
    expect_result("reset during calibration", expected_code(gain_start), 1'b0);
    if (trim !== 6'd19) fail("reset during calibration: not the code of the new gain");
  endtask

  task automatic test_cal_fail();
    bit done;
    power_up(-25.0);
    wait_calibrated(done);
    expect_result("gain 25% low", 63, 1'b1);
    power_up(30.0);
    wait_calibrated(done);
    expect_result("gain 30% high", 0, 1'b1);
    power_up(2.0);
    wait_calibrated(done);
    expect_result("gain 2% high", 29, 1'b0);
  endtask

  task automatic test_reads();
    bit done;
    power_up(0.0);

    // a request before the end of calibration is not served
    repeat (50) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_calibrated(done);
    expect_result("before reads", 32, 1'b0);
    repeat (10) @(negedge clk);
    if (reads_checked != 0) fail("read ran before cal_done");

    mode = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (40) @(negedge clk);

    mode = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (10) @(negedge clk);
    mode = 1'b1;
    repeat (30) @(negedge clk);

    // a held request gives reads back to back; the first waits for the mode change
    mode = 1'b1;
    start = 1'b1;
    repeat (50) @(negedge clk);
    start = 1'b0;
    repeat (30) @(negedge clk);

    $display("reads_10x = %0d", reads_10x);
    $display("reads_1x = %0d", reads_1x);
    if (reads_1x != 1) fail($sformatf("%0d 1x reads checked, expected 1", reads_1x));
    if (reads_10x != 3) fail($sformatf("%0d 10x reads checked, expected 3", reads_10x));
    if (trim !== 6'd32 || half !== 1'b1 || cal_done !== 1'b1) fail("calibration state lost in reads");
  endtask

  task automatic test_majority();
    bit done;

    // two wrong decisions out of five on each of the last two bits
    power_up(0.0);
    flip_mask = 32'b00_01010_01010_0000;
    wait_calibrated(done);
    expect_result("two of five wrong", 32, 1'b0);

    // three wrong decisions keep bit 1
    power_up(0.0);
    flip_mask = 32'b00_00000_00111_0000;
    wait_calibrated(done);
    if (trim !== 6'd34) fail($sformatf("three of five wrong: code %0d, expected 34", trim));
  endtask

  initial begin
    string name;
    $timeformat(-6, 3, " us", 0);
    if (!$value$plusargs("test=%s", name)) name = "all";
    // a string case statement misbehaves in Icarus, so the names are compared one by one
    if (name == "known") test_known();
    else if (name == "sweep") test_sweep();
    else if (name == "bias_late") test_bias_late();
    else if (name == "bias_drop") test_bias_drop();
    else if (name == "reset_mid") test_reset_mid();
    else if (name == "cal_fail") test_cal_fail();
    else if (name == "reads") test_reads();
    else if (name == "majority") test_majority();
    else if (name == "all") begin
      test_known();
      test_bias_late();
      test_bias_drop();
      test_reset_mid();
      test_cal_fail();
      test_reads();
      test_majority();
      test_sweep();
    end else fail($sformatf("no test named %s", name));
    $display("failures = %0d", errors);
    if (errors == 0) $display("PASS %s", name);
    else $display("FAIL %s", name);
    $finish;
  end

endmodule
