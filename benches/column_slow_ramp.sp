whole column after a 1 ms ramp of vdda and vref together, with the controller's shipped bias_ok wait
.include ../netlist/ctrl.spice
.include column_run.spice

.param tramp=1m
.csparam tramp={tramp}
.csparam ceiling=3m

xctrl clk rst_n bias_ok comp start mode recal vote_lsb 0 0 0 0 trim0 trim1 trim2 trim3 trim4 trim5
+ half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step rs rst tx cal_done cal_fail busy verify
+ vddd 0 ctrl
.end
