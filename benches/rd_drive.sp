rd drive: fd reset level over three 10x reads, then rd settling after code changes
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

.param code=32 halfstep=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0

* a first read from the balanced operating point, then the three measured reads 12 us
* apart; each reset is 1 us long and ends at 4, 16, 28 and 40 us, and the charges differ,
* so that fd, line_s and line_d start every reset from another level
vrst rst_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 15u 0 15.005u {vddd} 16u {vddd} 16.005u 0
+ 27u 0 27.005u {vddd} 28u {vddd} 28.005u 0 39u 0 39.005u {vddd} 40u {vddd} 40.005u 0
+ 50u 0 50.005u {vddd} 64u {vddd} 64.005u 0)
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

* code changes under a hard reset, as in the calibration: 0 to 1 at 52 us, 1 to 2 at 56 us
* with the reference falling ten units, 2 to 1 at 60 us with it rising again; then, with the reset off, the mode changes 1 to 3 at 66 us and 3 to 0 at
* 74 us
vsel0 sel0_src 0 pwl(0 0 52u 0 52.005u {vddd} 56u {vddd} 56.005u 0 60u 0 60.005u {vddd}
+ 74u {vddd} 74.005u 0)
rsel0 sel0_src rd_sel0 1k
vsel1 sel1_src 0 pwl(0 0 56u 0 56.005u {vddd} 60u {vddd} 60.005u 0 66u 0 66.005u {vddd}
+ 74u {vddd} 74.005u 0)
rsel1 sel1_src rd_sel1 1k

vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vzero zero 0 0
rlatch zero latch 1k
vstep step_src 0 pwl(0 0 56u 0 56.005u {vddd} 60u {vddd} 60.005u 0)
rstep step_src ref_step 1k
vrs_b rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}

.control
save v(rd) v(fd_a) v(xcolumn.ref)
tran 10n 82u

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

* settling to 1 mV of the level at the end of each 4 us window
meas tran rd_code0 find v(rd) at=51.95u
meas tran rd_code1 find v(rd) at=55.95u
meas tran rd_code2 find v(rd) at=59.95u
meas tran rd_code1b find v(rd) at=63.95u
let step_mv = 1000 * (rd_code1 - rd_code2)
let pedestal_step_mv = 1000 * (rd_code0 - rd_code1)
let error01 = abs(v(rd) - rd_code1)
let error12 = abs(v(rd) - rd_code2)
let error21 = abs(v(rd) - rd_code1b)
meas tran settled01 when error01=1m cross=last from=52u to=56u
meas tran settled12 when error12=1m cross=last from=56u to=60u
meas tran settled21 when error21=1m cross=last from=60u to=64u
let t01_us = 1e6 * (settled01 - 52u)
let t12_us = 1e6 * (settled12 - 56u)
let t21_us = 1e6 * (settled21 - 60u)
let t_settle_us = max(max(t01_us, t12_us), t21_us)

* the reference to 0.1 mV, a third of the comparator's share of the calibration budget
meas tran ref_high find v(xcolumn.ref) at=55.95u
meas tran ref_low find v(xcolumn.ref) at=59.95u
meas tran ref_high_again find v(xcolumn.ref) at=63.95u
let ref_step_mv = 1000 * (ref_high - ref_low)
let ratio_err_pct = 100 * (ref_step_mv / (10 * step_mv) - 1)
let ref_error_down = abs(v(xcolumn.ref) - ref_low)
let ref_error_up = abs(v(xcolumn.ref) - ref_high_again)
meas tran ref_settled_down when ref_error_down=0.1m cross=last from=56u to=60u
meas tran ref_settled_up when ref_error_up=0.1m cross=last from=60u to=64u
let t_ref_down_us = 1e6 * (ref_settled_down - 56u)
let t_ref_up_us = 1e6 * (ref_settled_up - 60u)

meas tran rd_code3 find v(rd) at=73.95u
meas tran rd_code0b find v(rd) at=81.95u
let error13 = abs(v(rd) - rd_code3)
let error30 = abs(v(rd) - rd_code0b)
meas tran settled13 when error13=1m cross=last from=66u to=74u
meas tran settled30 when error30=1m cross=last from=74u to=82u
let t13_us = 1e6 * (settled13 - 66u)
let t30_us = 1e6 * (settled30 - 74u)
print fd_reset1 fd_reset2 fd_reset3 fd_spread_mv fd_release_spread_mv rd_release_spread_mv
print rd_reset_max rd_reset_min rd_code0 rd_code1 rd_code2 step_mv pedestal_step_mv
print t01_us t12_us t21_us t_settle_us rd_code3 t13_us t30_us
print ref_step_mv ratio_err_pct t_ref_down_us t_ref_up_us
.endc
.end
