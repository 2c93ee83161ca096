calibration chord against the reads' slope: two calibration decisions and two 10x reads
.include ../netlist/column.spice
.include array.spice
.include hookup.spice

* transient only: klu solved this deck's operating point at slow_cold, where the default
* solver failed it
.option klu

* the reads and the first decision run at code, the second decision two steps higher, so
* that the decision's threshold can be interpolated between them
.param code=32 halfstep=0
.param clock=0.5u edge=5n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0

* the controller's sequence in clocks: decisions from ticks 0 and 24 (balance at rd code 1,
* reset stored at code 2 from tick 6, az released at 13, code 3 and the reference step from
* 14, latch at 22), reads from ticks 52 and 76 (rst released at 2, balance to 9, az to 12,
* tx at 13 and 14, latch at 23)
.param second=24 read1=52

* trim: code, two steps higher for the second decision, code again for the reads
.param upper={code+2}
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param u5={floor(upper/32)} u4={floor(upper/16)-2*floor(upper/32)} u3={floor(upper/8)-2*floor(upper/16)}
.param u2={floor(upper/4)-2*floor(upper/8)} u1={floor(upper/2)-2*floor(upper/4)} u0={upper-2*floor(upper/2)}
* the trim returns a clock before rd and the reference move for the reads, not with them
.param t_up={(second-0.5)*clock} t_down={(read1-5)*clock}
vtrim0 trim0 0 pwl(0 {vddd*b0} {t_up} {vddd*b0} {t_up+edge} {vddd*u0} {t_down} {vddd*u0} {t_down+edge} {vddd*b0})
vtrim1 trim1 0 pwl(0 {vddd*b1} {t_up} {vddd*b1} {t_up+edge} {vddd*u1} {t_down} {vddd*u1} {t_down+edge} {vddd*b1})
vtrim2 trim2 0 pwl(0 {vddd*b2} {t_up} {vddd*b2} {t_up+edge} {vddd*u2} {t_down} {vddd*u2} {t_down+edge} {vddd*b2})
vtrim3 trim3 0 pwl(0 {vddd*b3} {t_up} {vddd*b3} {t_up+edge} {vddd*u3} {t_down} {vddd*u3} {t_down+edge} {vddd*b3})
vtrim4 trim4 0 pwl(0 {vddd*b4} {t_up} {vddd*b4} {t_up+edge} {vddd*u4} {t_down} {vddd*u4} {t_down+edge} {vddd*b4})
vtrim5 trim5 0 pwl(0 {vddd*b5} {t_up} {vddd*b5} {t_up+edge} {vddd*u5} {t_down} {vddd*u5} {t_down+edge} {vddd*b5})
vhalf half 0 {vddd*halfstep}

* hard reset through the decisions and until each read's release
vrst rst_src 0 pwl(0 {vddd} {54*clock} {vddd} {54*clock+edge} 0 {76*clock} 0
+ {76*clock+edge} {vddd} {78*clock} {vddd} {78*clock+edge} 0)
rrst rst_src rst 1k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
vrs_b rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}

* rd codes 1, 2 and 3 in each decision, 0 (VB) for the reads from tick 48
vsel0 sel0_src 0 pwl(0 {vddd} {6*clock} {vddd} {6*clock+edge} 0 {14*clock} 0
+ {14*clock+edge} {vddd} {30*clock} {vddd} {30*clock+edge} 0 {38*clock} 0
+ {38*clock+edge} {vddd} {48*clock} {vddd} {48*clock+edge} 0)
rsel0 sel0_src rd_sel0 1k
vsel1 sel1_src 0 pwl(0 0 {6*clock} 0 {6*clock+edge} {vddd} {24*clock} {vddd} {24*clock+edge} 0
+ {30*clock} 0 {30*clock+edge} {vddd} {48*clock} {vddd} {48*clock+edge} 0)
rsel1 sel1_src rd_sel1 1k
vzero zero 0 0
rsel2 zero rd_sel2 1k
vstep step_src 0 pwl(0 0 {14*clock} 0 {14*clock+edge} {vddd} {24*clock} {vddd}
+ {24*clock+edge} 0 {38*clock} 0 {38*clock+edge} {vddd} {48*clock} {vddd} {48*clock+edge} 0)
rstep step_src ref_step 1k

* the run starts balanced, which also gives the held gate a dc point
vbal bal_src 0 pwl(0 {vddd} {6*clock} {vddd} {6*clock+edge} 0 {24*clock} 0
+ {24*clock+edge} {vddd} {30*clock} {vddd} {30*clock+edge} 0 {52*clock} 0
+ {52*clock+edge} {vddd} {61*clock} {vddd} {61*clock+edge} 0 {76*clock} 0
+ {76*clock+edge} {vddd} {85*clock} {vddd} {85*clock+edge} 0)
rbal bal_src bal 1k
vaz az_src 0 pwl(0 {vddd} {13*clock} {vddd} {13*clock+edge} 0 {24*clock} 0
+ {24*clock+edge} {vddd} {37*clock} {vddd} {37*clock+edge} 0 {52*clock} 0
+ {52*clock+edge} {vddd} {64*clock} {vddd} {64*clock+edge} 0 {76*clock} 0
+ {76*clock+edge} {vddd} {88*clock} {vddd} {88*clock+edge} 0)
raz az_src az 1k
vlatch latch_src 0 pwl(0 0 {22*clock} 0 {22*clock+edge} {vddd} {23*clock} {vddd}
+ {23*clock+edge} 0 {46*clock} 0 {46*clock+edge} {vddd} {47*clock} {vddd} {47*clock+edge} 0
+ {75*clock} 0 {75*clock+edge} {vddd} {76*clock} {vddd} {76*clock+edge} 0)
rlatch latch_src latch 1k
vtx tx_src 0 pwl(0 0 {65*clock} 0 {65*clock+edge} {vddd} {67*clock} {vddd} {67*clock+edge} 0
+ {89*clock} 0 {89*clock+edge} {vddd} {91*clock} {vddd} {91*clock+edge} 0)
rtx tx_src tx 1k

* photo-charge in nA while the transfer gate is open: a quarter and three quarters of the
* 10x range, as in the whole-column run
vcharge charge 0 pwl(0 0.085 {76*clock} 0.085 {76*clock+edge} 0.25)

.control
save v(out_cg) v(line_d_col) v(fd_a) v(inp) v(inn) v(xcolumn.ref)
tran 20n 50u
let diff = v(out_cg) - v(line_d_col)
let input = v(inp) - v(inn)
let period = 0.5u

* each decision: the stored levels just before the az release, the second sample just
* before the latch
let t_stored_a = 13 * period - 20n
let t_decide_a = 22 * period - 20n
let t_stored_b = 37 * period - 20n
let t_decide_b = 46 * period - 20n
meas tran a_diff0 find diff at=$&t_stored_a
meas tran a_diff1 find diff at=$&t_decide_a
meas tran a_fd0 find v(fd_a) at=$&t_stored_a
meas tran a_fd1 find v(fd_a) at=$&t_decide_a
meas tran a_in0 find input at=$&t_stored_a
meas tran a_in1 find input at=$&t_decide_a
meas tran a_ref0 find v(xcolumn.ref) at=$&t_stored_a
meas tran a_ref1 find v(xcolumn.ref) at=$&t_decide_a
meas tran b_diff0 find diff at=$&t_stored_b
meas tran b_diff1 find diff at=$&t_decide_b
meas tran b_in0 find input at=$&t_stored_b
meas tran b_in1 find input at=$&t_decide_b

* reads: reset sample just before the az release, signal just before the latch
let t_reset1 = 64 * period - 20n
let t_signal1 = 75 * period - 20n
let t_reset2 = 88 * period - 20n
let t_signal2 = 99 * period - 20n
meas tran r1_diff0 find diff at=$&t_reset1
meas tran r1_diff1 find diff at=$&t_signal1
meas tran r1_fd0 find v(fd_a) at=$&t_reset1
meas tran r1_fd1 find v(fd_a) at=$&t_signal1
meas tran r2_diff0 find diff at=$&t_reset2
meas tran r2_diff1 find diff at=$&t_signal2
meas tran r2_fd0 find v(fd_a) at=$&t_reset2
meas tran r2_fd1 find v(fd_a) at=$&t_signal2

* reads' slope between the quarter and three-quarter reads, and their midpoint below the
* balance
let step1 = r1_fd0 - r1_fd1
let step2 = r2_fd0 - r2_fd1
let swing1 = r1_diff0 - r1_diff1
let swing2 = r2_diff0 - r2_diff1
let read_slope = (swing2 - swing1) / (step2 - step1)
let read_mid_mv = 1000 * (step1 + step2) / 2
let read_fd = r1_fd0

* the decision's input against the output's step: comp high means a gain above 10, and
* the input crosses zero where the step equals the reference's ten units; the threshold
* is interpolated between the two codes
let swing_a = a_diff0 - a_diff1
let swing_b = b_diff0 - b_diff1
let excess_a = a_in1 - a_in0
let excess_b = b_in1 - b_in0
let slope_in = (excess_b - excess_a) / (swing_b - swing_a)
let swing_threshold = swing_a - excess_a / slope_in
let cal_step = a_fd0 - a_fd1
let chord_true = swing_a / cal_step
let chord_decided = 10 * swing_a / swing_threshold
let chord_error_pct = 100 * (chord_decided / read_slope - 1)

* its parts: the chord against the reads' slope (curvature and balance level), the
* reference's drop against ten rd steps as fd sees them, and what the comparator adds
let placement_pct = 100 * (chord_true / read_slope - 1)
let path_pct = 100 * (chord_decided / chord_true - 1)
let ref_error_pct = 100 * ((a_ref0 - a_ref1) / (10 * cal_step) - 1)
let comparator_pct = path_pct + ref_error_pct
let cal_step_mv = 1000 * cal_step
let cal_fd = a_fd0
print step1 step2 read_mid_mv read_fd cal_fd cal_step_mv swing1 swing2 read_slope
print swing_a swing_b excess_a excess_b slope_in chord_true chord_decided
print placement_pct path_pct ref_error_pct comparator_pct chord_error_pct
.endc
.end
