1x follower with its own tail alone: soft reset from the ladder top, then fd pulled down to the clipping level
.include array.spice

.param ibias=1u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0

* stand-in for the bias block: its vbn comes from a diode-connected 4u/4u device carrying
* the bias current, 1 uA at tt and about 0.4 to 3 uA over the corners (set with ibias)
ibias vdda vbn {ibias}
xdiode vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xvbn vbn 0 cap_cmim w=18u l=18u m=1

* ladder at code 4 and its rd buffer; the ref buffer idles on its tap
xladder vref 0 0 vdda 0 vdda vdda 0 0 vdda rd_tap ref_tap vlr_ref vtap ladder
xbuffer rd_tap rd ref_tap ref vref vdda 0 ladder_buffer
xw_rd rd 0 cap_cmim w=5u l=5u m=1

* 1x tail on (gain_hi low); in 1x the load's bypass ties the drain line to vdda, which a
* kit resistor of about its on-resistance stands in for here
vtail_supply tail_supply 0 {vdd}
vtail_current line_s_col tail_in 0
xtail tail_in vbn 0 vdda tail_supply 0 tail_1x
xbypass vdda line_d_col 0 rppd w=1u l=15u m=1 b=0
xw_s line_s_col 0 cap_cmim w=5u l=5u m=1

* pixel a on its row lines, pixel b and the other rows in reset
xline_d line_d_col line_d 0 column_line
xline_s line_s_col line_s 0 column_line
xother line_d line_s rd 0 other_rows
xup_rs rs rs_drv rs_drvb vddd vdda 0 level_up
xup_tx tx tx_drv tx_drvb vddd vdda 0 level_up
xup_rst rst rst_up rst_upb vddd vdda 0 level_up
xr_rst rst_up rst_drv 0 rhigh w=0.5u l=40u m=1 b=0
xrow_rs rs_drv rs_a 0 row_line
xrow_rst rst_drv rst_a 0 row_line
xrow_tx tx_drv tx_a 0 row_line
xpixel_a fd_a fd_a rd rs_a tx_a rst_a line_d line_s 0 pixel
xpd_a fd_a tx_a charge 0 photodiode
xfd_a fd_a 0 floating_diffusion
xpixel_b fd_b fd_b rd 0 0 vdda line_d line_s 0 pixel
xfd_b fd_b 0 floating_diffusion

* reset, a transfer of about 0.6 V whose settling on line_s is timed, then a second reset
* and the slow discharge through the whole range; rd stays at code 3 throughout
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.505u 0 5u 0 5.005u {vddd} 6u {vddd} 6.005u 0
+ 15u 0 15.005u {vddd} 16u {vddd} 16.005u 0)
rrst rst_src rst 1k
vtx tx_src 0 pwl(0 0 1u 0 1.005u {vddd} 2u {vddd} 2.005u 0 8u 0 8.005u {vddd} 9u {vddd} 9.005u 0)
rtx tx_src tx 1k
vcharge charge 0 pwl(0 3 12u 3 12.1u 0)
idischarge fd_a 0 pwl(0 0 17.5u 0 17.51u 0.4n)

.control
save v(fd_a) v(line_s_col) v(rd) v(vbn) i(vtail_current) i(vtail_supply)
tran 20n 55u
meas tran vbn_level find v(vbn) at=4.9u
meas tran tail_current find i(vtail_current) at=7.4u
meas tran mirror_current find i(vtail_supply) at=7.4u

* transfer: line_s settling to 0.5% of its step, from the end of the tx pulse
meas tran line_s_before find v(line_s_col) at=7.9u
meas tran line_s_after find v(line_s_col) at=14.9u
let band = 0.005 * abs(line_s_before - line_s_after)
let line_s_error = abs(v(line_s_col) - line_s_after)
meas tran t_settled when line_s_error=$&band cross=last from=8u to=14.9u
let t_settle_1x_us = 1e6 * (t_settled - 9u)
let transfer_step_v = line_s_before - line_s_after

* range from the second reset
meas tran fd_reset find v(fd_a) at=15.95u
meas tran fd_top find v(fd_a) at=17.4u
let slope = deriv(v(line_s_col)) / deriv(v(fd_a))
meas tran follower_gain find slope at=19u
let floor_slope = 0.9 * follower_gain
meas tran fd_bottom find v(fd_a) when slope=$&floor_slope fall=1 td=19u
meas tran line_s_bottom find v(line_s_col) when slope=$&floor_slope fall=1 td=19u
let clip_1x_v = fd_top - fd_bottom
let tail_ua = 1e6 * tail_current
let mirror_ua = -1e6 * mirror_current
print vbn_level tail_ua mirror_ua transfer_step_v t_settle_1x_us fd_reset fd_top follower_gain fd_bottom line_s_bottom clip_1x_v
.endc
.end
