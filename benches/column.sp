whole column: power-up, calibration by the logic, then three 10x reads, a 1x read and a 10x read
.include ../netlist/ctrl.spice
.include column_run.spice

.param tramp=1u
.csparam tramp={tramp}
.csparam ceiling=500u

* the controller with its bias_ok wait cut to 20 clocks, since the supplies are up within
* 1 us here; make column-slow-ramp runs the shipped wait
xctrl clk rst_n bias_ok comp start mode recal vote_lsb 0 0 0 0 trim0 trim1 trim2 trim3 trim4 trim5
+ half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step rs rst tx cal_done cal_fail busy verify
+ vddd 0 ctrl_short_wait
.end
