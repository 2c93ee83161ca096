`timescale 1ns / 1ns

module column_ctrl #(
  parameter int MAX_VOTES = 31,
  // longer than the slowest specified supply ramp (1 ms), since bias_ok can rise while vref
  // still climbs
  parameter int BIAS_WAIT_CLOCKS = 2200,
  parameter int RST_CLOCKS = 2,
  parameter int BAL_CLOCKS = 6,
  // the stored reset sits 12 mV below the balance and must settle to 0.25% before az falls
  parameter int STORE_CLOCKS = 7,
  parameter int AZ_CLOCKS = 2,
  parameter int TX_CLOCKS = 2,
  parameter int SETTLE_CLOCKS = 8,
  parameter int MODE_CLOCKS = 16
) (
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic                             bias_ok,
  input  logic                             comp,
  input  logic                             start,
  input  logic                             mode,
  input  logic                             recal,
  input  logic [$clog2(MAX_VOTES + 1)-1:0] votes,
  output logic [5:0]                       trim,
  output logic                             half,
  output logic                             gain_hi,
  output logic                             bal,
  output logic                             az,
  output logic                             latch,
  output logic [2:0]                       rd_sel,
  output logic                             ref_step,
  output logic                             rs,
  output logic                             rst,
  output logic                             tx,
  output logic                             cal_done,
  output logic                             cal_fail,
  output logic                             busy,
  output logic                             verify
);

  // rd levels
  localparam logic [2:0] RD_READ_10X = 3'd0;
  localparam logic [2:0] RD_BALANCE = 3'd1;
  localparam logic [2:0] RD_STORE = 3'd2;
  localparam logic [2:0] RD_STEP = 3'd3;
  localparam logic [2:0] RD_READ_1X = 3'd4;

  // decision cycle, clocks from the rising edge of bal
  localparam int CAL_AZ_END = BAL_CLOCKS + STORE_CLOCKS;
  localparam int CAL_STEP2 = CAL_AZ_END + 1;
  localparam int CAL_LATCH = CAL_STEP2 + SETTLE_CLOCKS;
  localparam int CAL_DECIDE = CAL_LATCH + 1;

  // read, clocks from the start of the rst pulse
  localparam int READ_BAL = RST_CLOCKS + 1;
  localparam int READ_AZ_1X = READ_BAL;
  localparam int READ_AZ_10X = READ_BAL + BAL_CLOCKS + 1;
  localparam int READ_LATCH_10X = READ_AZ_10X + AZ_CLOCKS + 1 + TX_CLOCKS + SETTLE_CLOCKS;

  // counter widths
  localparam int VOTE_BITS = $clog2(MAX_VOTES + 1);
  localparam int TICK_MAX = (CAL_DECIDE > READ_LATCH_10X) ? CAL_DECIDE : READ_LATCH_10X;
  localparam int TICK_BITS = $clog2(TICK_MAX + 1);
  localparam int WAIT_BITS = $clog2(BIAS_WAIT_CLOCKS + 1);
  localparam int MODE_BITS = $clog2(MODE_CLOCKS + 1);

  localparam logic [TICK_BITS-1:0] T_CAL_AZ_END = TICK_BITS'(CAL_AZ_END);
  localparam logic [TICK_BITS-1:0] T_CAL_STEP2 = TICK_BITS'(CAL_STEP2);
  localparam logic [TICK_BITS-1:0] T_CAL_LATCH = TICK_BITS'(CAL_LATCH);
  localparam logic [TICK_BITS-1:0] T_CAL_DECIDE = TICK_BITS'(CAL_DECIDE);
  localparam logic [TICK_BITS-1:0] T_BAL = TICK_BITS'(BAL_CLOCKS);
  localparam logic [TICK_BITS-1:0] T_RST = TICK_BITS'(RST_CLOCKS);
  localparam logic [TICK_BITS-1:0] T_READ_BAL_END = TICK_BITS'(READ_BAL + BAL_CLOCKS);
  localparam logic [TICK_BITS-1:0] T_AZ = TICK_BITS'(AZ_CLOCKS);
  localparam logic [TICK_BITS-1:0] T_TX_GAP = TICK_BITS'(AZ_CLOCKS + 1);
  localparam logic [TICK_BITS-1:0] T_TX = TICK_BITS'(TX_CLOCKS);
  localparam logic [TICK_BITS-1:0] T_TX_TO_LATCH = TICK_BITS'(TX_CLOCKS + SETTLE_CLOCKS);
  localparam logic [TICK_BITS-1:0] T_READ_AZ_1X = TICK_BITS'(READ_AZ_1X);
  localparam logic [TICK_BITS-1:0] T_READ_AZ_10X = TICK_BITS'(READ_AZ_10X);
  localparam logic [WAIT_BITS-1:0] W_LAST = WAIT_BITS'(BIAS_WAIT_CLOCKS - 1);
  localparam logic [MODE_BITS-1:0] M_WAIT = MODE_BITS'(MODE_CLOCKS);

  localparam logic [5:0] TRIM_MID = 6'b100000;
  localparam int VERIFY_STEPS = 2;

  // elaboration checks
  if (MAX_VOTES < 1 || MAX_VOTES % 2 == 0) begin : max_votes_check
    $error("MAX_VOTES must be odd and at least 1");
  end

  if (BIAS_WAIT_CLOCKS < 1 || MODE_CLOCKS < 1 || BAL_CLOCKS < 1 || AZ_CLOCKS < 1 || STORE_CLOCKS < 1
      || TX_CLOCKS < 1 || SETTLE_CLOCKS < 1 || RST_CLOCKS < 1) begin : clocks_check
    $error("every phase takes at least one clock");
  end

  typedef enum logic [2:0] {WAITING, SEARCHING, VERIFYING, IDLE, READING, TRACKING, RESTORING} state_t;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       bias_clear_n;
  logic [1:0] bias_sync;
  logic       bias_good;
  logic       comp_q;
  logic [1:0] recal_sync;

  // sequence
  state_t                 state, state_next;
  logic [TICK_BITS-1:0]   tick, tick_next;
  logic [WAIT_BITS-1:0]   wait_count, wait_count_next;

  // search
  logic [5:0]             code, code_next;
  logic [2:0]             bit_index, bit_index_next;
  logic [VOTE_BITS-1:0]   vote_count, vote_count_next;
  logic [VOTE_BITS-1:0]   high_count, high_count_next;
  logic                   half_closed, half_closed_next;
  logic                   verify_low, verify_low_next;
  logic                   retried, retried_next;
  logic                   done, done_next;
  logic                   failed, failed_next;

  // tracking
  logic                   recal_pending, recal_pending_next;
  logic                   raise, raise_next;
  logic                   request, take_step;
  logic [5:0]             tracked_code;

  // read
  logic                   mode_read, mode_read_next;
  logic [MODE_BITS-1:0]   mode_wait, mode_wait_next;

  // decisions
  logic [VOTE_BITS-1:0]   vote_total;
  logic [VOTE_BITS-1:0]   high_total;
  logic                   deciding, last_vote, majority_high;
  logic [5:0]             decided_code;
  logic                   end_code, contradiction, restart;

  // outputs
  logic [5:0]             trim_next;
  logic [6:0]             code_up, code_down;
  logic [5:0]             code_above, code_below;
  logic [TICK_BITS-1:0]   read_az, read_tx, read_latch;
  logic                   gain_hi_next, bal_next, az_next, latch_next, ref_step_next;
  logic                   rst_next, tx_next, busy_next, verify_next;
  logic [2:0]             rd_sel_next;

  // reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // bias_ok clears its synchroniser without the clock, so that a drop shorter than a clock
  // still restarts the wait
  assign bias_clear_n = reset_n & bias_ok;

  always_ff @(posedge clk or negedge bias_clear_n) begin
    if (!bias_clear_n) bias_sync <= 2'b00;
    else               bias_sync <= {bias_sync[0], 1'b1};
  end

  assign bias_good = bias_sync[1];

  // comp is stable from the latch edge on, so one flop takes it without a synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) comp_q <= 1'b0;
    else          comp_q <= comp;
  end

  // recal passes two flops before its edge is taken, so that a request changing with the
  // clock is still taken exactly once
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) recal_sync <= 2'b00;
    else          recal_sync <= {recal_sync[0], recal};
  end

  // an even strap counts one vote more, so that every majority is decided
  assign vote_total = {votes[VOTE_BITS-1:1], 1'b1};
  assign high_total = high_count + VOTE_BITS'(comp_q);

  assign deciding = (state == SEARCHING || state == VERIFYING || (state == TRACKING && mode_wait == '0))
                    && tick == T_CAL_DECIDE;
  assign last_vote = deciding && vote_count == vote_total - VOTE_BITS'(1);
  // comp high means a gain above 10
  assign majority_high = {high_total, 1'b0} > {1'b0, vote_total};
  assign decided_code = majority_high ? (code & ~(6'd1 << bit_index)) : code;
  assign end_code = decided_code == 6'd0 || decided_code == 6'd63;
  assign contradiction = verify_low ? majority_high : !majority_high;
  assign restart = state == VERIFYING && last_vote && contradiction && !retried;

  // a rising edge of recal is one request; it waits for the end of a read or step, and a
  // read request in the same clock goes first
  assign request = recal_sync[0] && !recal_sync[1];
  assign take_step = state == IDLE && !start && recal_pending;

  // tracking moves one step toward the check that contradicts; both contradicting leave it
  always_comb begin
    tracked_code = code;
    if (raise && !majority_high) tracked_code = code + 6'd1;
    else if (!raise && majority_high) tracked_code = code - 6'd1;
  end

  // sequence
  always_comb begin
    state_next = state;
    tick_next = tick;
    wait_count_next = wait_count;

    if (!bias_good) begin
      state_next = WAITING;
      tick_next = '0;
      wait_count_next = '0;
    end else begin
      case (state)
        WAITING: begin
          if (wait_count == W_LAST) begin
            state_next = SEARCHING;
            tick_next = '0;
          end else begin
            wait_count_next = wait_count + WAIT_BITS'(1);
          end
        end

        SEARCHING: begin
          if (deciding) tick_next = '0;
          else          tick_next = tick + TICK_BITS'(1);
          if (last_vote && bit_index == 3'd0) begin
            if (end_code) state_next = IDLE;
            else          state_next = VERIFYING;
          end
        end

        VERIFYING: begin
          if (deciding) tick_next = '0;
          else          tick_next = tick + TICK_BITS'(1);
          if (last_vote && contradiction && !retried) state_next = SEARCHING;
          else if (last_vote && (contradiction || verify_low)) state_next = IDLE;
        end

        IDLE: begin
          if (start) begin
            state_next = READING;
            tick_next = '0;
          end else if (take_step) begin
            state_next = TRACKING;
            tick_next = '0;
          end
        end

        READING: begin
          if (mode_wait == '0) begin
            if (tick == read_latch) state_next = IDLE;
            else                    tick_next = tick + TICK_BITS'(1);
          end
        end

        TRACKING: begin
          if (mode_wait == '0) begin
            if (deciding) tick_next = '0;
            else          tick_next = tick + TICK_BITS'(1);
            if (last_vote && verify_low) begin
              if (mode_read) state_next = IDLE;
              else           state_next = RESTORING;
            end
          end
        end

        RESTORING: begin
          if (mode_wait == MODE_BITS'(1)) state_next = IDLE;
        end

        default: state_next = WAITING;
      endcase
    end
  end

  // search and tracking
  always_comb begin
    code_next = code;
    bit_index_next = bit_index;
    vote_count_next = vote_count;
    high_count_next = high_count;
    half_closed_next = half_closed;
    verify_low_next = verify_low;
    retried_next = retried;
    done_next = done;
    failed_next = failed;
    raise_next = raise;

    if (!bias_good || (state == WAITING && wait_count == W_LAST) || restart) begin
      code_next = TRIM_MID;
      bit_index_next = 3'd5;
      vote_count_next = '0;
      high_count_next = '0;
      half_closed_next = 1'b0;
      verify_low_next = 1'b0;
      retried_next = restart;
      done_next = 1'b0;
      failed_next = 1'b0;
      raise_next = 1'b0;
    end else if (take_step) begin
      verify_low_next = 1'b0;
    end else if (deciding && !last_vote) begin
      vote_count_next = vote_count + VOTE_BITS'(1);
      high_count_next = high_total;
    end else if (last_vote) begin
      vote_count_next = '0;
      high_count_next = '0;
      case (state)
        SEARCHING: begin
          code_next = decided_code;
          if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 3'd1;
            code_next[bit_index - 3'd1] = 1'b1;
          end else begin
            // a code at either end of the trim has nothing beyond it to verify against
            half_closed_next = 1'b1;
            done_next = end_code;
            failed_next = end_code;
          end
        end

        VERIFYING: begin
          if (contradiction) begin
            done_next = 1'b1;
            failed_next = 1'b1;
          end else if (verify_low) begin
            done_next = 1'b1;
          end else begin
            verify_low_next = 1'b1;
          end
        end

        TRACKING: begin
          if (!verify_low) begin
            verify_low_next = 1'b1;
            raise_next = !majority_high;
          end else begin
            code_next = tracked_code;
            failed_next = tracked_code == 6'd0 || tracked_code == 6'd63;
          end
        end

        default: ;
      endcase
    end
  end

  // requests are taken only after a calibration that passed
  always_comb begin
    recal_pending_next = recal_pending;
    if (!bias_good || !done || failed) recal_pending_next = 1'b0;
    else if (request)                  recal_pending_next = 1'b1;
    else if (take_step)                recal_pending_next = 1'b0;
  end

  // mode; a read in the other mode first waits in hard reset while rd moves to that mode's
  // level, which takes up to 7 us at the slow corner, and a step from 1x waits the same
  // into 10x and back
  always_comb begin
    mode_read_next = mode_read;
    mode_wait_next = mode_wait;

    if (bias_good && state == IDLE && start) begin
      mode_read_next = mode;
      mode_wait_next = (mode != mode_read) ? M_WAIT : '0;
    end else if (bias_good && take_step) begin
      mode_wait_next = mode_read ? '0 : M_WAIT;
    end else if (bias_good && state == TRACKING && last_vote && verify_low && !mode_read) begin
      mode_wait_next = M_WAIT;
    end else if (bias_good && (state == READING || state == TRACKING || state == RESTORING)
                 && mode_wait != '0) begin
      mode_wait_next = mode_wait - MODE_BITS'(1);
    end
  end

  // outputs decoded from the next state
  assign read_az = mode_read_next ? T_READ_AZ_10X : T_READ_AZ_1X;
  assign read_tx = read_az + T_TX_GAP;
  assign read_latch = read_tx + T_TX_TO_LATCH;

  // verification codes, clamped to the trim's range at codes 1 and 62
  assign code_up = {1'b0, code_next} + 7'(VERIFY_STEPS);
  assign code_down = {1'b0, code_next} - 7'(VERIFY_STEPS);
  assign code_above = code_up[6] ? 6'd63 : code_up[5:0];
  assign code_below = code_down[6] ? 6'd0 : code_down[5:0];

  always_comb begin
    trim_next = code_next;
    gain_hi_next = 1'b1;
    rst_next = 1'b1;
    tx_next = 1'b0;
    bal_next = 1'b0;
    az_next = 1'b0;
    latch_next = 1'b0;
    rd_sel_next = RD_READ_10X;
    ref_step_next = 1'b0;
    busy_next = 1'b1;
    verify_next = 1'b0;

    case (state_next)
      SEARCHING, VERIFYING, TRACKING: begin
        // verify is high exactly while the trim shows a check's code instead of the result: in
        // the verification and in both checks of a tracking step, not in the step's waits into
        // 10x and back to 1x
        if (state_next == VERIFYING) begin
          verify_next = 1'b1;
          trim_next = verify_low_next ? code_below : code_above;
        end else if (state_next == TRACKING && mode_wait_next == '0) begin
          // a step runs only between codes 1 and 62, so both neighbours exist; the wait into
          // 10x ahead of the checks holds the held code and looks like a decision's first clock
          verify_next = 1'b1;
          trim_next = verify_low_next ? code_next - 6'd1 : code_next + 6'd1;
        end
        bal_next = tick_next < T_BAL;
        // the autozero holds the sampling plates from the start of the balance, so that the
        // output steps of the balance do not reach the reference tap through the capacitors
        az_next = tick_next < T_CAL_AZ_END;
        latch_next = tick_next == T_CAL_LATCH;
        ref_step_next = tick_next >= T_CAL_STEP2;
        if (tick_next >= T_CAL_STEP2) rd_sel_next = RD_STEP;
        else if (tick_next >= T_BAL)  rd_sel_next = RD_STORE;
        else                          rd_sel_next = RD_BALANCE;
      end

      READING: begin
        gain_hi_next = mode_read_next;
        rd_sel_next = mode_read_next ? RD_READ_10X : RD_READ_1X;
        rst_next = tick_next < T_RST;
        // the balance starts in hard reset, so the source line settles while fd is still on rd
        // and moves fd through mcs's gate only by the pedestal's share after the release; a wait
        // into 10x balances throughout, since 1x left mcg off and the source line low
        bal_next = mode_read_next && ((mode_wait_next != '0) || (tick_next < T_READ_BAL_END));
        az_next = tick_next < read_az + T_AZ;
        tx_next = tick_next >= read_tx && tick_next < read_tx + T_TX;
        latch_next = tick_next == read_latch;
      end

      // back to the held 1x mode after a step, as a read into 1x waits
      RESTORING: begin
        gain_hi_next = 1'b0;
        rd_sel_next = RD_READ_1X;
        az_next = 1'b1;
      end

      // between reads the column holds the last read's mode
      IDLE: begin
        busy_next = 1'b0;
        gain_hi_next = mode_read_next;
        rd_sel_next = mode_read_next ? RD_READ_10X : RD_READ_1X;
      end

      default: ;
    endcase
  end

  // sequence registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= WAITING;
      tick <= '0;
      wait_count <= '0;
    end else begin
      state <= state_next;
      tick <= tick_next;
      wait_count <= wait_count_next;
    end
  end

  // search and tracking registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code <= TRIM_MID;
      bit_index <= 3'd5;
      vote_count <= '0;
      high_count <= '0;
      half_closed <= 1'b0;
      verify_low <= 1'b0;
      retried <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      raise <= 1'b0;
      recal_pending <= 1'b0;
    end else begin
      code <= code_next;
      bit_index <= bit_index_next;
      vote_count <= vote_count_next;
      high_count <= high_count_next;
      half_closed <= half_closed_next;
      verify_low <= verify_low_next;
      retried <= retried_next;
      done <= done_next;
      failed <= failed_next;
      raise <= raise_next;
      recal_pending <= recal_pending_next;
    end
  end

  // mode registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode_read <= 1'b1;
      mode_wait <= '0;
    end else begin
      mode_read <= mode_read_next;
      mode_wait <= mode_wait_next;
    end
  end

  // output registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim <= TRIM_MID;
      half <= 1'b0;
      gain_hi <= 1'b1;
      rs <= 1'b1;
      rst <= 1'b1;
      tx <= 1'b0;
      bal <= 1'b0;
      az <= 1'b0;
      latch <= 1'b0;
      rd_sel <= RD_READ_10X;
      ref_step <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      busy <= 1'b1;
      verify <= 1'b0;
    end else begin
      trim <= trim_next;
      half <= half_closed_next;
      gain_hi <= gain_hi_next;
      rs <= 1'b1;
      rst <= rst_next;
      tx <= tx_next;
      bal <= bal_next;
      az <= az_next;
      latch <= latch_next;
      rd_sel <= rd_sel_next;
      ref_step <= ref_step_next;
      cal_done <= done_next;
      cal_fail <= failed_next;
      busy <= busy_next;
      verify <= verify_next;
    end
  end

endmodule
