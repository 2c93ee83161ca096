gain against the fd level of the balance: at VB_cal, where the calibration balances, and 45 mV either side, the spread of the reads' reset pedestal
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* transient only: klu factors the matrix several times faster than the default solver
.option klu

.param code=32 halfstep=1
.param mid=1.645 high=1.69 low=1.60 drop=0.03

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0
vcharge charge 0 0

vfd fd_src 0 pwl(0 {mid} 6u {mid} 7u {mid-drop} 12u {mid-drop} 12.2u {high} 18u {high} 19u {high-drop}
+ 24u {high-drop} 24.2u {low} 30u {low} 31u {low-drop})
rfd fd_src fd_a 10k
* the run starts balanced, which also gives the held gate a dc point
vbal bal_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 13u 0 13.005u {vddd} 16u {vddd} 16.005u 0
+ 25u 0 25.005u {vddd} 28u {vddd} 28.005u 0)
rbal bal_src bal 1k
vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vzero zero 0 0
* az starts high with the balance so that no node floats at the operating point
vaz az_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
raz az_src az 1k
rlatch zero latch 1k
rsel0 zero rd_sel0 1k
rsel1 zero rd_sel1 1k
rsel2 zero rd_sel2 1k
rstep zero ref_step 1k
rrst zero rst 1k
rtx zero tx 1k
vrs_b rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}

.control
save v(out_cg) v(line_d_col) v(fd_a) v(xcolumn.xcg.vg)
tran 20n 36u
let diff = v(out_cg) - v(line_d_col)
meas tran mid0 find diff at=5.8u
meas tran mid1 find diff at=11.8u
meas tran fm0 find v(fd_a) at=5.8u
meas tran fm1 find v(fd_a) at=11.8u
meas tran high0 find diff at=17.8u
meas tran high1 find diff at=23.8u
meas tran fh0 find v(fd_a) at=17.8u
meas tran fh1 find v(fd_a) at=23.8u
meas tran low0 find diff at=29.8u
meas tran low1 find diff at=35.8u
meas tran fl0 find v(fd_a) at=29.8u
meas tran fl1 find v(fd_a) at=35.8u
let gain_mid = (mid0 - mid1) / (fm0 - fm1)
let gain_high = (high0 - high1) / (fh0 - fh1)
let gain_low = (low0 - low1) / (fl0 - fl1)
let shift_high_pct = 100 * (gain_high - gain_mid) / gain_mid
let shift_low_pct = 100 * (gain_low - gain_mid) / gain_mid
* the larger shift of the two, with its sign
let gain_shift_pct = shift_high_pct
if abs(shift_low_pct) gt abs(shift_high_pct)
  let gain_shift_pct = shift_low_pct
end
print gain_mid gain_high gain_low shift_high_pct shift_low_pct gain_shift_pct
.endc
.end
