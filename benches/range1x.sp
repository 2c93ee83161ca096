1x range: soft reset from the ladder top through rst, then fd pulled down by the bench; the follower's clipping level on fd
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

* 1x from the start; fd starts at the 10x reset level and a transfer takes it down to
* about 1 V, as after a full 1x signal, before rd moves to the ladder top (code 4)
vgain gain_src 0 0
rgain gain_src gain_hi 1k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.505u 0 5u 0 5.005u {vddd} 6u {vddd} 6.005u 0)
rrst rst_src rst 1k
vtx tx_src 0 pwl(0 0 1u 0 1.005u {vddd} 2u {vddd} 2.005u 0)
rtx tx_src tx 1k
vcharge charge 0 pwl(0 3 2.1u 3 2.2u 0)
vsel sel_src 0 pwl(0 0 2.5u 0 2.505u {vddd})
rsel2 sel_src rd_sel2 1k
* az starts high so that no node floats at the operating point
vaz az_src 0 pwl(0 {vddd} 6.5u {vddd} 6.505u 0)
raz az_src az 1k
vzero zero 0 0
rsel0 zero rd_sel0 1k
rsel1 zero rd_sel1 1k
rbal zero bal 1k
rlatch zero latch 1k
rstep zero ref_step 1k
vrs_b rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}

* after the reset a current discharges fd slowly, as photo-charge would, through the
* whole 1x range
idischarge fd_a 0 pwl(0 0 7.5u 0 7.51u 0.4n)

.control
save v(fd_a) v(line_s_col) v(rd)
tran 20n 45u
wrdata range1x.txt v(fd_a) v(line_s_col)
let slope = deriv(v(line_s_col)) / deriv(v(fd_a))
meas tran fd_before find v(fd_a) at=4.9u
meas tran rd_top find v(rd) at=4.9u
meas tran fd_reset find v(fd_a) at=5.95u
meas tran fd_top find v(fd_a) at=7.4u
meas tran line_s_top find v(line_s_col) at=7.4u
meas tran follower_gain find slope at=9u
let floor_slope = 0.9 * follower_gain
meas tran fd_bottom find v(fd_a) when slope=$&floor_slope fall=1 td=9u
meas tran line_s_bottom find v(line_s_col) when slope=$&floor_slope fall=1 td=9u
let clip_1x_v = fd_top - fd_bottom
print fd_before rd_top fd_reset fd_top line_s_top follower_gain fd_bottom line_s_bottom clip_1x_v
.endc
.end
