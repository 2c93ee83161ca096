* the whole column's run, shared by the column bench and its slow-ramp variant: the deck
* that includes it gives tramp, ceiling and the controller
.include ../netlist/column.spice
.include array.spice
.include hookup.spice

* klu factors this transient-only run nine times faster than the default sparse solver,
* which halves the run, with the same iterations and results (.noise would break under it)
.option klu

* below 0.8 V, with the logic's d_cosim instance in the deck, ngspice advanced about
* 10 ns a minute, so the supply steps to 0.8 V in 10 ns and ramps from there
vdda vdda 0 pwl(0 0 10n 0.8 {10n+tramp} {vdd})
vddd vddd 0 {vddd}
* the bench reference comes up with the supply: with vref alone up, the ladder's switches
* have no control voltage and the operating point failed at slow_cold
vref vref 0 pwl(0 0 10n 0.8 {10n+tramp} 3.0)

* logic clock and reset through the bench's source impedance
vclk clk_src 0 pulse(0 {vddd} 0 2n 2n 248n 500n)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 1u 0 1.002u {vddd})
rrstn rstn_src rst_n 1k
* reads follow one another from the end of the calibration on
rstart cal_done start 1k
* the fourth read is at 1x and the fifth, at 10x again, follows it
bmode mode_src 0 v = {vddd} * (1 - (v(since) > 30) * (v(since) < 45))
rmode mode_src mode 1k

* one vote a decision: an ngspice transient is noiseless, so every further vote would repeat
* the same decision and only lengthen the run; no tracking request
vvote_lsb vote_lsb 0 {vddd}
vrecal recal 0 0

* pixel b idles in reset with its row off
vrs_b rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 pwl(0 0 10n 0.8 {10n+tramp} {vdd})

* photo-charge of pixel a in nA while its transfer gate is open: a quarter, three quarters
* and nearly all of the 10x range in the three 10x reads of 12.5 us each, a third of the 1x
* range in the 1x read, and three quarters of the 10x range in the 10x read after it; the
* bench counts the time since cal_done on a capacitor
isince 0 since pwl(0 0 1n 1u)
ssince since 0 done_n 0 hold
.model hold sw vt=0.6 vh=0.05 ron=1 roff=1e12
bdone_n done_n 0 v = 1.2 - v(cal_done)
csince since 0 1p
* pwl() extends its last segment, so the table ends on a flat one
bcharge charge 0 v = pwl(v(since), 0, 0.085, 12.2, 0.085, 12.3, 0.25, 24.7, 0.25, 24.8, 0.32, 37.2, 0.32, 37.3, 2.2, 54.3, 2.2, 54.4, 0.25, 1000, 0.25)

.control
save v(fd_a) v(out_cg) v(line_d_col) v(line_s_col) v(rd) v(az) v(latch) v(bal) v(rst_a) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(half) v(cal_done) v(cal_fail) v(bias_ok) v(busy) v(verify) v(comp) v(since)
* the record ends 76 us after cal_done, past the fifth read's latch, so a calibration that
* restarts still reads; the deck's ceiling only bounds a run that never ends its calibration
stop when v(since) > 76
let tstop = ceiling
tran 50n $&tstop
let diff = v(out_cg) - v(line_d_col)
meas tran t_cal_done when v(cal_done)=0.6 rise=1
meas tran t_reset1 when v(az)=0.6 fall=1 td=$&t_cal_done
meas tran t_signal1 when v(latch)=0.6 rise=1 td=$&t_cal_done
meas tran t_reset2 when v(az)=0.6 fall=2 td=$&t_cal_done
meas tran t_signal2 when v(latch)=0.6 rise=2 td=$&t_cal_done
meas tran t_reset3 when v(az)=0.6 fall=3 td=$&t_cal_done
meas tran t_signal3 when v(latch)=0.6 rise=3 td=$&t_cal_done
meas tran fd_reset1 find v(fd_a) at=$&t_reset1
meas tran fd_signal1 find v(fd_a) at=$&t_signal1
meas tran out_reset1 find diff at=$&t_reset1
meas tran out_signal1 find diff at=$&t_signal1
meas tran fd_reset2 find v(fd_a) at=$&t_reset2
meas tran fd_signal2 find v(fd_a) at=$&t_signal2
meas tran out_reset2 find diff at=$&t_reset2
meas tran out_signal2 find diff at=$&t_signal2
meas tran fd_reset3 find v(fd_a) at=$&t_reset3
meas tran fd_signal3 find v(fd_a) at=$&t_signal3
meas tran out_reset3 find diff at=$&t_reset3
meas tran out_signal3 find diff at=$&t_signal3
meas tran t_reset4 when v(az)=0.6 fall=4 td=$&t_cal_done
meas tran t_signal4 when v(latch)=0.6 rise=4 td=$&t_cal_done
meas tran t_reset5 when v(az)=0.6 fall=5 td=$&t_cal_done
meas tran t_signal5 when v(latch)=0.6 rise=5 td=$&t_cal_done
meas tran fd_reset4 find v(fd_a) at=$&t_reset4
meas tran fd_signal4 find v(fd_a) at=$&t_signal4
meas tran s_reset4 find v(line_s_col) at=$&t_reset4
meas tran s_signal4 find v(line_s_col) at=$&t_signal4
meas tran fd_reset5 find v(fd_a) at=$&t_reset5
meas tran fd_signal5 find v(fd_a) at=$&t_signal5
meas tran out_reset5 find diff at=$&t_reset5
meas tran out_signal5 find diff at=$&t_signal5
meas tran out_cg_balanced find v(out_cg) at=$&t_reset1
meas tran out_cs_balanced find v(line_d_col) at=$&t_reset1
meas tran t_bias_ok when v(bias_ok)=0.6 rise=last
let step1 = fd_reset1 - fd_signal1
let step2 = fd_reset2 - fd_signal2
let step3 = fd_reset3 - fd_signal3
let swing1 = out_reset1 - out_signal1
let swing2 = out_reset2 - out_signal2
let swing3 = out_reset3 - out_signal3
let gain = (swing2 - swing1) / (step2 - step1)
let read_gain = swing3 / step3
let step5 = fd_reset5 - fd_signal5
let swing5 = out_reset5 - out_signal5
let read_gain_after_1x = swing5 / step5
let gain_after_1x_pct = 100 * (read_gain_after_1x - swing2 / step2) / (swing2 / step2)
let step4 = fd_reset4 - fd_signal4
let follower_gain_1x = (s_reset4 - s_signal4) / step4
let fd_high = (fd_reset1 + fd_reset2 + abs(fd_reset1 - fd_reset2)) / 2
let fd_high = (fd_high + fd_reset3 + abs(fd_high - fd_reset3)) / 2
let fd_high = (fd_high + fd_reset5 + abs(fd_high - fd_reset5)) / 2
let fd_low = (fd_reset1 + fd_reset2 - abs(fd_reset1 - fd_reset2)) / 2
let fd_low = (fd_low + fd_reset3 - abs(fd_low - fd_reset3)) / 2
let fd_low = (fd_low + fd_reset5 - abs(fd_low - fd_reset5)) / 2
let fd_reset_spread_mv = 1000 * (fd_high - fd_low)
let final = length(v(trim0)) - 1
let code = (v(trim0)[final] gt 0.6) + 2 * (v(trim1)[final] gt 0.6) + 4 * (v(trim2)[final] gt 0.6) + 8 * (v(trim3)[final] gt 0.6) + 16 * (v(trim4)[final] gt 0.6) + 32 * (v(trim5)[final] gt 0.6)
let half_on = v(half)[final] gt 0.6
let cal_fail = v(cal_fail)[final] gt 0.6

* busy: high through the calibration, and low once after it and after every read
let busy_on = v(busy) gt 0.6
let in_calibration = (time gt 2e-6) * (time lt t_cal_done - 1e-6)
let busy_in_calibration = 1 - vecmax((1 - busy_on) * in_calibration)
let busy_falls = busy_on[0,final-1] * (1 - busy_on[1,final])
let reads_done = mean(busy_falls) * length(busy_falls) - 1

* verification: comp of each check, taken at the last point before its latch falls
let verify_on = v(verify) gt 0.6
let latch_on = v(latch) gt 0.6
let verify_rises = verify_on[1,final] * (1 - verify_on[0,final-1])
let verify_runs = mean(verify_rises) * length(verify_rises)
let trim_code = (v(trim0) gt 0.6) + 2 * (v(trim1) gt 0.6) + 4 * (v(trim2) gt 0.6) + 8 * (v(trim3) gt 0.6) + 16 * (v(trim4) gt 0.6) + 32 * (v(trim5) gt 0.6)
let checks = latch_on[0,final-1] * (1 - latch_on[1,final]) * verify_on[0,final-1]
let comp_high = v(comp)[0,final-1] gt 0.6
let checks_above = checks * (trim_code[0,final-1] gt code)
let checks_below = checks * (trim_code[0,final-1] lt code)
let verify_above = mean(checks_above) * length(checks)
let verify_above_high = mean(checks_above * comp_high) * length(checks)
let verify_below = mean(checks_below) * length(checks)
let verify_below_high = mean(checks_below * comp_high) * length(checks)

let fd_after_reset = fd_reset1
let t_cal_done_us = t_cal_done * 1e6
let t_bias_ok_us = t_bias_ok * 1e6
let t_end_us = time[final] * 1e6
print code half_on cal_fail busy_in_calibration reads_done verify_runs verify_above verify_above_high verify_below verify_below_high
print t_bias_ok_us t_cal_done_us t_end_us fd_after_reset out_cg_balanced out_cs_balanced
print step1 step2 step3 swing1 swing2 swing3
print step4 step5 swing5 follower_gain_1x
print gain read_gain read_gain_after_1x gain_after_1x_pct fd_reset_spread_mv
.endc
