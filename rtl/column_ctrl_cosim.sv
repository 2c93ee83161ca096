`timescale 1ns / 1ns

// the d_cosim shim maps the first bit of its port list to the vector's msb,
// so each concatenation below is in the order of the netlist's bridges
module column_ctrl_cosim #(
  parameter int MAX_VOTES = 31,
  parameter int BIAS_WAIT_CLOCKS = 2200,
  localparam int VOTE_BITS = $clog2(MAX_VOTES + 1)
) (
  input  logic [6+VOTE_BITS:0] ctrl_in,
  output logic [21:0]          ctrl_out
);

  logic                 clk, rst_n, bias_ok, comp, start, mode, recal;
  logic [VOTE_BITS-1:0] votes;
  logic [5:0]           trim;
  logic [2:0]           rd_sel;
  logic                 half, gain_hi, bal, az, latch, ref_step, rs, rst, tx;
  logic                 cal_done, cal_fail, busy, verify;

  assign {clk, rst_n, bias_ok, comp, start, mode, recal} = ctrl_in[6+VOTE_BITS:VOTE_BITS];

  // votes arrive lsb first
  always_comb
    for (int i = 0; i < VOTE_BITS; i++) votes[i] = ctrl_in[VOTE_BITS-1-i];

  column_ctrl #(.MAX_VOTES(MAX_VOTES), .BIAS_WAIT_CLOCKS(BIAS_WAIT_CLOCKS)) ctrl (
    .clk, .rst_n, .bias_ok, .comp, .start, .mode, .recal, .votes,
    .trim, .half, .gain_hi, .bal, .az, .latch, .rd_sel, .ref_step,
    .rs, .rst, .tx, .cal_done, .cal_fail, .busy, .verify
  );

  assign ctrl_out = {trim[0], trim[1], trim[2], trim[3], trim[4], trim[5],
                     half, gain_hi, bal, az, latch, rd_sel[0], rd_sel[1], rd_sel[2],
                     ref_step, rs, rst, tx, cal_done, cal_fail,
                     busy, verify};

endmodule
