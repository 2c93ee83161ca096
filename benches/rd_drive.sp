rd drive: fd reset level over three 10x reads, then rd settling after code changes
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* transient only: klu factors the matrix several times faster than the default solver
.option klu

.param code=32 halfstep=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0

* a first read from the balanced operating point, then the three measured reads 12 us
* apart; each reset is 1 us long and ends at 4, 16, 28 and 40 us, and the charges differ,
* so that fd, line_s and line_d start every reset from another level
vrst rst_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 15u 0 15.005u {vddd} 16u {vddd} 16.005u 0
+ 27u 0 27.005u {vddd} 28u {vddd} 28.005u 0 39u 0 39.005u {vddd} 40u {vddd} 40.005u 0
+ 50u 0 50.005u {vddd})
rrst rst_src rst 1k
vbal bal_src 0 pwl(0 {vddd} 7.5u {vddd} 7.505u 0 16.5u 0 16.505u {vddd} 19.5u {vddd} 19.505u 0
+ 28.5u 0 28.505u {vddd} 31.5u {vddd} 31.505u 0 40.5u 0 40.505u {vddd} 43.5u {vddd} 43.505u 0
+ 50u 0 50.005u {vddd})
rbal bal_src bal 1k
vaz az_src 0 pwl(0 {vddd} 8.5u {vddd} 8.505u 0 15u 0 15.005u {vddd} 20.5u {vddd} 20.505u 0
+ 27u 0 27.005u {vddd} 32.5u {vddd} 32.505u 0 39u 0 39.005u {vddd} 44.5u {vddd} 44.505u 0
+ 50u 0 50.005u {vddd})
raz az_src az 1k
vtx tx_src 0 pwl(0 0 9.5u 0 9.505u {vddd} 10.5u {vddd} 10.505u 0 21.5u 0 21.505u {vddd} 22.5u {vddd}
+ 22.505u 0 33.5u 0 33.505u {vddd} 34.5u {vddd} 34.505u 0 45.5u 0 45.505u {vddd} 46.5u {vddd}
+ 46.505u 0)
rtx tx_src tx 1k
vcharge charge 0 pwl(0 1.5 12u 1.5 12.1u 0.4 24u 0.4 24.1u 2.5 36u 2.5 36.1u 1 48u 1 48.1u 0)

* the moves of the controller, all in hard reset from 50 us: a calibration's codes 0 to 1 at
* 52 us, 1 to 2 at 56 us, 2 to 3 at 60 us with the reference falling ten units, 3 to 1 at
* 64 us with it rising again, 1 to 0 at 68 us; then the mode changes 0 to 4 at 72 us and 4 to
* 0 at 80 us, which the controller gives 16 clocks
vsel0 sel0_src 0 pwl(0 0 52u 0 52.005u {vddd} 56u {vddd} 56.005u 0 60u 0 60.005u {vddd}
+ 64u {vddd} 68u {vddd} 68.005u 0)
rsel0 sel0_src rd_sel0 1k
vsel1 sel1_src 0 pwl(0 0 56u 0 56.005u {vddd} 64u {vddd} 64.005u 0)
rsel1 sel1_src rd_sel1 1k
vsel2 sel2_src 0 pwl(0 0 72u 0 72.005u {vddd} 80u {vddd} 80.005u 0)
rsel2 sel2_src rd_sel2 1k

vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vzero zero 0 0
rlatch zero latch 1k
vstep step_src 0 pwl(0 0 60u 0 60.005u {vddd} 64u {vddd} 64.005u 0)
rstep step_src ref_step 1k
vrs_b rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}

.control
save v(rd) v(fd_a) v(xcolumn.ref) v(vref)
tran 10n 88u

* fd at the reset sample (az falls), and just after the rst edge
meas tran fd_reset1 find v(fd_a) at=20.4u
meas tran fd_reset2 find v(fd_a) at=32.4u
meas tran fd_reset3 find v(fd_a) at=44.4u
meas tran fd_release1 find v(fd_a) at=16.3u
meas tran fd_release2 find v(fd_a) at=28.3u
meas tran fd_release3 find v(fd_a) at=40.3u
meas tran rd_release1 find v(rd) at=16u
meas tran rd_release2 find v(rd) at=28u
meas tran rd_release3 find v(rd) at=40u
meas tran rd_reset_max max v(rd) from=15u to=16u
meas tran rd_reset_min min v(rd) from=15u to=16u
let fd_spread_mv = 1000 * (max(max(fd_reset1, fd_reset2), fd_reset3) - min(min(fd_reset1, fd_reset2), fd_reset3))
let fd_release_spread_mv = 1000 * (max(max(fd_release1, fd_release2), fd_release3) - min(min(fd_release1, fd_release2), fd_release3))
let rd_release_spread_mv = 1000 * (max(max(rd_release1, rd_release2), rd_release3) - min(min(rd_release1, rd_release2), rd_release3))

* each level at the end of its window, and the steps between them
meas tran rd_code0 find v(rd) at=51.95u
meas tran rd_code1 find v(rd) at=55.95u
meas tran rd_code2 find v(rd) at=59.95u
meas tran rd_code3 find v(rd) at=63.95u
meas tran rd_code1b find v(rd) at=67.95u
meas tran rd_code0b find v(rd) at=71.95u
meas tran rd_code4 find v(rd) at=79.95u
meas tran rd_code0c find v(rd) at=87.95u
let pedestal_step_mv = 1000 * (rd_code0 - rd_code1)
let reset_offset_mv = 1000 * (rd_code1 - rd_code2)
let step_mv = 1000 * (rd_code2 - rd_code3)
let return_mv = 1000 * (rd_code1b - rd_code3)
let mode_step_mv = 1000 * (rd_code4 - rd_code0b)

* the calibration's step as fd sees it through the reset device, against one ladder unit
meas tran fd_code2 find v(fd_a) at=59.95u
meas tran fd_code3 find v(fd_a) at=63.95u
meas tran vref_level find v(vref) at=63.95u
let fd_step_mv = 1000 * (fd_code2 - fd_code3)
let ideal_step_mv = 10 * vref_level
let rd_step_error_pct = 100 * (fd_step_mv / ideal_step_mv - 1)

* settling to 0.25% of each step, against the level at the end of its window
let band01 = 0.0025 * abs(rd_code1 - rd_code0)
let band12 = 0.0025 * abs(rd_code2 - rd_code1)
let band23 = 0.0025 * abs(rd_code3 - rd_code2)
let band31 = 0.0025 * abs(rd_code1b - rd_code3)
let band10 = 0.0025 * abs(rd_code0b - rd_code1b)
let band04 = 0.0025 * abs(rd_code4 - rd_code0b)
let band40 = 0.0025 * abs(rd_code0c - rd_code4)
let error01 = abs(v(rd) - rd_code1)
let error12 = abs(v(rd) - rd_code2)
let error23 = abs(v(rd) - rd_code3)
let error31 = abs(v(rd) - rd_code1b)
let error10 = abs(v(rd) - rd_code0b)
let error04 = abs(v(rd) - rd_code4)
let error40 = abs(v(rd) - rd_code0c)
meas tran settled01 when error01=$&band01 cross=last from=52u to=56u
meas tran settled12 when error12=$&band12 cross=last from=56u to=60u
meas tran settled23 when error23=$&band23 cross=last from=60u to=64u
meas tran settled31 when error31=$&band31 cross=last from=64u to=68u
meas tran settled10 when error10=$&band10 cross=last from=68u to=72u
meas tran settled04 when error04=$&band04 cross=last from=72u to=80u
meas tran settled40 when error40=$&band40 cross=last from=80u to=88u
let t01_us = 1e6 * (settled01 - 52u)
let t12_us = 1e6 * (settled12 - 56u)
let t23_us = 1e6 * (settled23 - 60u)
let t31_us = 1e6 * (settled31 - 64u)
let t10_us = 1e6 * (settled10 - 68u)
let t04_us = 1e6 * (settled04 - 72u)
let t40_us = 1e6 * (settled40 - 80u)
let t_settle_us = max(max(max(t01_us, t12_us), max(t23_us, t31_us)), t10_us)
let t_mode_us = max(t04_us, t40_us)

* the reference to 0.1 mV, a third of the comparator's share of the calibration budget
meas tran ref_high find v(xcolumn.ref) at=59.95u
meas tran ref_low find v(xcolumn.ref) at=63.95u
meas tran ref_high_again find v(xcolumn.ref) at=67.95u
let ref_step_mv = 1000 * (ref_high - ref_low)
let ratio_err_pct = 100 * (ref_step_mv / (10 * step_mv) - 1)
let ref_error_down = abs(v(xcolumn.ref) - ref_low)
let ref_error_up = abs(v(xcolumn.ref) - ref_high_again)
meas tran ref_settled_down when ref_error_down=0.1m cross=last from=60u to=64u
meas tran ref_settled_up when ref_error_up=0.1m cross=last from=64u to=68u
let t_ref_down_us = 1e6 * (ref_settled_down - 60u)
let t_ref_up_us = 1e6 * (ref_settled_up - 64u)

print fd_reset1 fd_reset2 fd_reset3 fd_spread_mv fd_release_spread_mv rd_release_spread_mv
print rd_reset_max rd_reset_min rd_code0 rd_code1 rd_code2 rd_code3 rd_code4 pedestal_step_mv
print reset_offset_mv step_mv return_mv mode_step_mv fd_step_mv rd_step_error_pct
print t01_us t12_us t23_us t31_us t10_us t_settle_us t04_us t40_us t_mode_us
print ref_step_mv ratio_err_pct t_ref_down_us t_ref_up_us
.endc
.end
