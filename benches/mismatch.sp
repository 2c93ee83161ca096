pixel-to-pixel gain: two pixels on one line at mid code, each read by an fd step after its balance
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* transient only: klu factors the matrix several times faster than the default solver; the
* nominal run at tt stopped at 16 us with "timestep too small" under the default solver
.option klu

.param code=32 halfstep=0
.param level=1.6 drop=0.03

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0
vcharge charge 0 0

* pixel a from 0 to 12 us, pixel b from 12 to 24 us
vfd_a fda_src 0 pwl(0 {level} 6u {level} 7u {level-drop})
rfd_a fda_src fd_a 10k
vfd_b fdb_src 0 pwl(0 {level} 18u {level} 19u {level-drop})
rfd_b fdb_src fd_b 10k
vrs rs_src 0 pwl(0 {vddd} 12u {vddd} 12.005u 0)
rrs rs_src rs 1k
vrs_b rsb_src 0 pwl(0 0 12u 0 12.02u {vdd})
rrs_b rsb_src rs_b 1k
* the run starts balanced, which also gives the held gate a dc point
vbal bal_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 13u 0 13.005u {vddd} 16u {vddd} 16.005u 0)
rbal bal_src bal 1k
vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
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
vtx_b tx_b 0 0
vrst_b rst_b 0 0

.control
save v(out_cg) v(line_d_col) v(fd_a) v(fd_b)
tran 20n 24u
let diff = v(out_cg) - v(line_d_col)
meas tran a0 find diff at=5.8u
meas tran a1 find diff at=11.8u
meas tran fa0 find v(fd_a) at=5.8u
meas tran fa1 find v(fd_a) at=11.8u
meas tran b0 find diff at=17.8u
meas tran b1 find diff at=23.8u
meas tran fb0 find v(fd_b) at=17.8u
meas tran fb1 find v(fd_b) at=23.8u
let gain_a = (a0 - a1) / (fa0 - fa1)
let gain_b = (b0 - b1) / (fb0 - fb1)
let gain_dev_pct = 100 * (gain_a - gain_b) / ((gain_a + gain_b) / 2) / sqrt(2)
print gain_a gain_b gain_dev_pct
.endc
.end
