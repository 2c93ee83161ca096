* the vote count is strapped at the instance (votes0 is the lsb); the column bench
* straps one vote
.subckt ctrl clk rst_n bias_ok comp start mode recal votes0 votes1 votes2 votes3 votes4
+ trim0 trim1 trim2 trim3 trim4 trim5 half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step
+ rs rst tx cal_done cal_fail busy verify vddd vss
xio clk rst_n bias_ok comp start mode recal votes0 votes1 votes2 votes3 votes4
+ trim0 trim1 trim2 trim3 trim4 trim5 half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step
+ rs rst tx cal_done cal_fail busy verify vddd vss
+ d_clk d_rst_n d_bias_ok d_comp d_start d_mode d_recal d_votes0 d_votes1 d_votes2 d_votes3 d_votes4
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_half d_gain_hi d_bal d_az d_latch
+ d_rd_sel0 d_rd_sel1 d_rd_sel2 d_ref_step d_rs d_rst d_tx d_cal_done d_cal_fail d_busy d_verify
+ ctrl_io
alogic [d_clk d_rst_n d_bias_ok d_comp d_start d_mode d_recal d_votes0 d_votes1 d_votes2 d_votes3 d_votes4]
+ [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_half d_gain_hi d_bal d_az d_latch
+ d_rd_sel0 d_rd_sel1 d_rd_sel2 d_ref_step d_rs d_rst d_tx d_cal_done d_cal_fail d_busy d_verify]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"] delay=1n
.ends

* the same logic with the bias_ok wait shortened from 2200 clocks (1.1 ms, longer than the
* slowest supply ramp) to 20 clocks, for the benches whose supplies are up within 10 us; the
* full wait would add 1.1 ms of transient to a whole-column run of about 0.3 ms
.subckt ctrl_short_wait clk rst_n bias_ok comp start mode recal votes0 votes1 votes2 votes3 votes4
+ trim0 trim1 trim2 trim3 trim4 trim5 half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step
+ rs rst tx cal_done cal_fail busy verify vddd vss
xio clk rst_n bias_ok comp start mode recal votes0 votes1 votes2 votes3 votes4
+ trim0 trim1 trim2 trim3 trim4 trim5 half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step
+ rs rst tx cal_done cal_fail busy verify vddd vss
+ d_clk d_rst_n d_bias_ok d_comp d_start d_mode d_recal d_votes0 d_votes1 d_votes2 d_votes3 d_votes4
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_half d_gain_hi d_bal d_az d_latch
+ d_rd_sel0 d_rd_sel1 d_rd_sel2 d_ref_step d_rs d_rst d_tx d_cal_done d_cal_fail d_busy d_verify
+ ctrl_io
alogic [d_clk d_rst_n d_bias_ok d_comp d_start d_mode d_recal d_votes0 d_votes1 d_votes2 d_votes3 d_votes4]
+ [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_half d_gain_hi d_bal d_az d_latch
+ d_rd_sel0 d_rd_sel1 d_rd_sel2 d_ref_step d_rs d_rst d_tx d_cal_done d_cal_fail d_busy d_verify]
+ ctrl_logic_short_wait
.model ctrl_logic_short_wait d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl_short_wait.vvp"] delay=1n
.ends

* bridges and output buffers, shared by both; the digital side of both vectors is in the
* order of the wrapper's ports, msb first
.subckt ctrl_io clk rst_n bias_ok comp start mode recal votes0 votes1 votes2 votes3 votes4
+ trim0 trim1 trim2 trim3 trim4 trim5 half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step
+ rs rst tx cal_done cal_fail busy verify vddd vss
+ d_clk d_rst_n d_bias_ok d_comp d_start d_mode d_recal d_votes0 d_votes1 d_votes2 d_votes3 d_votes4
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_half d_gain_hi d_bal d_az d_latch
+ d_rd_sel0 d_rd_sel1 d_rd_sel2 d_ref_step d_rs d_rst d_tx d_cal_done d_cal_fail d_busy d_verify

ain [%vd(clk vss) %vd(rst_n vss) %vd(bias_ok vss) %vd(comp vss) %vd(start vss) %vd(mode vss)
+ %vd(recal vss) %vd(votes0 vss) %vd(votes1 vss) %vd(votes2 vss) %vd(votes3 vss) %vd(votes4 vss)]
+ [d_clk d_rst_n d_bias_ok d_comp d_start d_mode d_recal d_votes0 d_votes1 d_votes2 d_votes3 d_votes4]
+ ctrl_in
.model ctrl_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n

* the bridge drives a fixed 1.2 V and the kit buffers restore the vddd level
aout [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_half d_gain_hi d_bal d_az d_latch
+ d_rd_sel0 d_rd_sel1 d_rd_sel2 d_ref_step d_rs d_rst d_tx d_cal_done d_cal_fail d_busy d_verify]
+ [trim0_i trim1_i trim2_i trim3_i trim4_i trim5_i half_i gain_hi_i bal_i az_i latch_i
+ rd_sel0_i rd_sel1_i rd_sel2_i ref_step_i rs_i rst_i tx_i cal_done_i cal_fail_i busy_i verify_i]
+ ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

xout_trim0 trim0 trim0_i vddd vss sg13g2_buf_1
xout_trim1 trim1 trim1_i vddd vss sg13g2_buf_1
xout_trim2 trim2 trim2_i vddd vss sg13g2_buf_1
xout_trim3 trim3 trim3_i vddd vss sg13g2_buf_1
xout_trim4 trim4 trim4_i vddd vss sg13g2_buf_1
xout_trim5 trim5 trim5_i vddd vss sg13g2_buf_1
xout_half half half_i vddd vss sg13g2_buf_1
xout_gain_hi gain_hi gain_hi_i vddd vss sg13g2_buf_1
xout_bal bal bal_i vddd vss sg13g2_buf_1
xout_az az az_i vddd vss sg13g2_buf_1
xout_latch latch latch_i vddd vss sg13g2_buf_1
xout_rd_sel0 rd_sel0 rd_sel0_i vddd vss sg13g2_buf_1
xout_rd_sel1 rd_sel1 rd_sel1_i vddd vss sg13g2_buf_1
xout_rd_sel2 rd_sel2 rd_sel2_i vddd vss sg13g2_buf_1
xout_ref_step ref_step ref_step_i vddd vss sg13g2_buf_1
xout_rs rs rs_i vddd vss sg13g2_buf_1
xout_rst rst rst_i vddd vss sg13g2_buf_1
xout_tx tx tx_i vddd vss sg13g2_buf_1
xout_cal_done cal_done cal_done_i vddd vss sg13g2_buf_1
xout_cal_fail cal_fail cal_fail_i vddd vss sg13g2_buf_1
xout_busy busy busy_i vddd vss sg13g2_buf_1
xout_verify verify verify_i vddd vss sg13g2_buf_1
.ends
