`timescale 1ns / 1ns

module column_ctrl #(
  parameter int VOTES_UPPER = 1,
  parameter int VOTES_LOWER = 5,
  parameter int WAIT_CLOCKS = 20,
  parameter int RST_CLOCKS = 2,
  parameter int BAL_CLOCKS = 6,
  parameter int PRESAMPLE_CLOCKS = 2,
  parameter int AZ_CLOCKS = 2,
  parameter int TX_CLOCKS = 2,
  parameter int SETTLE_CLOCKS = 8,
  parameter int MODE_CLOCKS = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       comp,
  input  logic       start,
  input  logic       mode,
  output logic [5:0] trim,
  output logic       half,
  output logic       gain_hi,
  output logic       bal,
  output logic       az,
  output logic       latch,
  output logic [1:0] rd_sel,
  output logic       ref_step,
  output logic       rs,
  output logic       rst,
  output logic       tx,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       busy,
  output logic       verify_comp
);

  // calibration cycle, clocks from the rising edge of bal
  localparam int CAL_STEP1 = BAL_CLOCKS + 1;
  localparam int CAL_AZ = CAL_STEP1 + PRESAMPLE_CLOCKS;
  localparam int CAL_STEP2 = CAL_AZ + AZ_CLOCKS + 1;
  localparam int CAL_LATCH = CAL_STEP2 + SETTLE_CLOCKS;

  // read, clocks from the start of the rst pulse
  localparam int READ_BAL = RST_CLOCKS + 1;
  localparam int READ_AZ_1X = READ_BAL;
  localparam int READ_AZ_10X = READ_BAL + BAL_CLOCKS + 1;

  localparam logic [5:0] TRIM_MID = 6'b100000;

  if (VOTES_UPPER % 2 == 0 || VOTES_LOWER % 2 == 0 || VOTES_UPPER > 15 || VOTES_LOWER > 15)
  begin : votes_check
    $error("vote counts must be odd and at most 15");
  end

  if (MODE_CLOCKS > 31) begin : mode_wait_check
    $error("the mode-change wait counter holds at most 31 clocks");
  end

  typedef enum logic [1:0] {WAITING, CALIBRATING, IDLE, READING} state_t;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] bias_sync;
  logic       bias_good;

  state_t     state, state_next;
  logic [5:0] tick, tick_next;
  logic [4:0] wait_count, wait_count_next;
  logic [4:0] mode_wait, mode_wait_next;
  logic [2:0] bit_index, bit_index_next;
  logic [3:0] vote_count, vote_count_next;
  logic [3:0] high_count, high_count_next;
  logic [3:0] high_total;
  logic [3:0] votes;
  logic       verifying, verifying_next;
  logic       mode_read, mode_read_next;
  logic [5:0] trim_next;
  logic       half_next, cal_done_next, cal_fail_next, verify_comp_next;

  logic [5:0] read_az, read_tx, read_latch;
  logic       gain_hi_next, bal_next, az_next, latch_next, ref_step_next;
  logic       rst_next, tx_next, busy_next;
  logic [1:0] rd_sel_next;

  // reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // bias_ok comes from the analog side without a clock
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) bias_sync <= 2'b00;
    else          bias_sync <= {bias_sync[0], bias_ok};
  end

  assign bias_good = bias_sync[1];

  // sequence
  assign votes = (bit_index >= 3'd2) ? 4'(VOTES_UPPER) : 4'(VOTES_LOWER);
  // comp needs no synchroniser, since the comparator has held its decision since latch rose
  assign high_total = high_count + {3'b000, comp};

  always_comb begin
    state_next = state;
    tick_next = tick;
    wait_count_next = wait_count;
    bit_index_next = bit_index;
    vote_count_next = vote_count;
    high_count_next = high_count;
    verifying_next = verifying;
    mode_read_next = mode_read;
    mode_wait_next = mode_wait;
    trim_next = trim;
    half_next = half;
    cal_done_next = cal_done;
    cal_fail_next = cal_fail;
    verify_comp_next = verify_comp;

    if (!bias_good) begin
      state_next = WAITING;
      tick_next = '0;
      wait_count_next = '0;
      bit_index_next = 3'd5;
      vote_count_next = '0;
      high_count_next = '0;
      verifying_next = 1'b0;
      trim_next = TRIM_MID;
      half_next = 1'b0;
      cal_done_next = 1'b0;
      cal_fail_next = 1'b0;
      verify_comp_next = 1'b0;
    end else begin
      case (state)
        WAITING: begin
          if (wait_count == 5'(WAIT_CLOCKS - 1)) begin
            state_next = CALIBRATING;
            tick_next = '0;
            bit_index_next = 3'd5;
            vote_count_next = '0;
            high_count_next = '0;
            verifying_next = 1'b0;
            trim_next = TRIM_MID;
            half_next = 1'b0;
          end else begin
            wait_count_next = wait_count + 5'd1;
          end
        end

        CALIBRATING: begin
          if (tick == 6'(CAL_LATCH)) begin
            tick_next = '0;
            if (verifying) begin
              state_next = IDLE;
              verify_comp_next = comp;
              cal_done_next = 1'b1;
              cal_fail_next = (trim == 6'd0) || (trim == 6'd63);
            end else if (vote_count == votes - 4'd1) begin
              // a majority of comp high (gain above 10) clears the trial bit
              if ({high_total, 1'b0} > {1'b0, votes}) trim_next[bit_index] = 1'b0;
              vote_count_next = '0;
              high_count_next = '0;
              if (bit_index == 3'd0) begin
                half_next = 1'b1;
                verifying_next = 1'b1;
              end else begin
                bit_index_next = bit_index - 3'd1;
                trim_next[bit_index - 3'd1] = 1'b1;
              end
            end else begin
              vote_count_next = vote_count + 4'd1;
              high_count_next = high_total;
            end
          end else begin
            tick_next = tick + 6'd1;
          end
        end

        // a read in the other mode first waits in hard reset while rd moves to that
        // mode's level, which takes up to 7 us at the slow corner
        IDLE: begin
          if (start) begin
            state_next = READING;
            tick_next = '0;
            mode_read_next = mode;
            mode_wait_next = (mode != mode_read) ? 5'(MODE_CLOCKS) : '0;
          end
        end

        READING: begin
          if (mode_wait != '0)         mode_wait_next = mode_wait - 5'd1;
          else if (tick == read_latch) state_next = IDLE;
          else                         tick_next = tick + 6'd1;
        end

        default: state_next = WAITING;
      endcase
    end
  end

  // outputs decoded from the next state
  assign read_az = mode_read_next ? 6'(READ_AZ_10X) : 6'(READ_AZ_1X);
  assign read_tx = read_az + 6'(AZ_CLOCKS + 1);
  assign read_latch = read_tx + 6'(TX_CLOCKS + SETTLE_CLOCKS);

  always_comb begin
    gain_hi_next = 1'b1;
    rst_next = 1'b1;
    tx_next = 1'b0;
    bal_next = 1'b0;
    az_next = 1'b0;
    latch_next = 1'b0;
    rd_sel_next = 2'd0;
    ref_step_next = 1'b0;
    busy_next = 1'b1;

    case (state_next)
      CALIBRATING: begin
        bal_next = tick_next < 6'(BAL_CLOCKS);
        // the autozero holds the sampling plates from the start of the balance, so that the
        // output steps of the balance do not reach the reference tap through the capacitors
        az_next = tick_next < 6'(CAL_AZ + AZ_CLOCKS);
        latch_next = tick_next == 6'(CAL_LATCH);
        ref_step_next = tick_next >= 6'(CAL_STEP2);
        // the balance and the stored reset sit at VB_cal, the second sample 30 mV lower
        rd_sel_next = (tick_next >= 6'(CAL_STEP2)) ? 2'd2 : 2'd1;
      end

      READING: begin
        gain_hi_next = mode_read_next;
        rd_sel_next = mode_read_next ? 2'd0 : 2'd3;
        rst_next = tick_next < 6'(RST_CLOCKS);
        // the balance starts in hard reset, so the source line settles while fd is still on rd
        // and moves fd through mcs's gate only by the pedestal's share after the release; a wait
        // into 10x balances throughout, since 1x left mcg off and the source line low
        bal_next = mode_read_next && ((mode_wait_next != '0)
                   || (tick_next < 6'(READ_BAL + BAL_CLOCKS)));
        az_next = tick_next < read_az + 6'(AZ_CLOCKS);
        tx_next = tick_next >= read_tx && tick_next < read_tx + 6'(TX_CLOCKS);
        latch_next = tick_next == read_latch;
      end

      // between reads the column holds the last read's mode
      IDLE: begin
        busy_next = 1'b0;
        gain_hi_next = mode_read_next;
        rd_sel_next = mode_read_next ? 2'd0 : 2'd3;
      end

      default: ;
    endcase
  end

  // registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= WAITING;
      tick <= '0;
      wait_count <= '0;
      mode_wait <= '0;
      bit_index <= 3'd5;
      vote_count <= '0;
      high_count <= '0;
      verifying <= 1'b0;
      mode_read <= 1'b1;
      trim <= TRIM_MID;
      half <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      verify_comp <= 1'b0;
      gain_hi <= 1'b1;
      rs <= 1'b1;
      rst <= 1'b1;
      tx <= 1'b0;
      bal <= 1'b0;
      az <= 1'b0;
      latch <= 1'b0;
      rd_sel <= 2'd0;
      ref_step <= 1'b0;
      busy <= 1'b1;
    end else begin
      state <= state_next;
      tick <= tick_next;
      wait_count <= wait_count_next;
      mode_wait <= mode_wait_next;
      bit_index <= bit_index_next;
      vote_count <= vote_count_next;
      high_count <= high_count_next;
      verifying <= verifying_next;
      mode_read <= mode_read_next;
      trim <= trim_next;
      half <= half_next;
      cal_done <= cal_done_next;
      cal_fail <= cal_fail_next;
      verify_comp <= verify_comp_next;
      gain_hi <= gain_hi_next;
      rs <= 1'b1;
      rst <= rst_next;
      tx <= tx_next;
      bal <= bal_next;
      az <= az_next;
      latch <= latch_next;
      rd_sel <= rd_sel_next;
      ref_step <= ref_step_next;
      busy <= busy_next;
    end
  end

endmodule
