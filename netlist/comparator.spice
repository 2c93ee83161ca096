* the second stage releases after the first, so that it stores the first stage's release step
.subckt comparator inp inn az azb clk comp vbn vdda vddd vss
xfirst inp inn mid_p mid_n az azb vbn vdda vss preamp
xdelay az late_b vdda vss az_delay
xsecond mid_p mid_n latch_p latch_n late_b vbn vdda vss preamp_oos
xlatch latch_p latch_n clk q qb vdda vss latch
xdown q comp vddd vss level_down
.ends
