comparator decisions after autozero: 0.5 mV either side, then the calibration at a gain of 10.1 and 9.9

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/comparator.spice

.param step=0.5m
.param cs0=1.3 cg0=1.6 ref0=2.4
.param ref_cal=0.3 half_hi={10.1*0.015} half_lo={9.9*0.015}

* the bias block's current follows its corner (0.4 to 3 times typical), told apart here by the supply;
* crossings at another supply set ibias with --at
.param ibias={vdd < 3.15 ? 0.4u : (vdd > 3.45 ? 3u : 1u)}
.csparam step={step} ibias={ibias}

va vdda 0 {vdd}
vd vddd 0 {vddd}

* stands for the bias block: its 4u/4u diode at the constant-gm current, and its filter capacitor
ibias vdda vbn {ibias}
xdiode vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1
xfilter vbn 0 cap_cmim w=18u l=18u m=1

* controls from kit buffers at vddd through the level shifters
* cycles of 8 us: az for 3 us, the column step 0.5 us later, latch 4 us after az falls
vaz az_src 0 pwl(0u {vddd} 3u {vddd} 3.002u 0 8u 0 8.002u {vddd} 11u {vddd} 11.002u 0 16u 0
+ 16.002u {vddd} 19u {vddd} 19.002u 0 24u 0 24.002u {vddd} 27u {vddd} 27.002u 0 32u 0)
vclk clk_src 0 pwl(0 0 7u 0 7.002u {vddd} 7.5u {vddd} 7.502u 0 15u 0 15.002u {vddd} 15.5u {vddd} 15.502u 0
+ 23u 0 23.002u {vddd} 23.5u {vddd} 23.502u 0 31u 0 31.002u {vddd} 31.5u {vddd} 31.502u 0 32u 0)
vgain gain_src 0 {vddd}
raz az_src az_r 1k
rclk clk_src clk_r 1k
rgain gain_src gain_r 1k
xbaz az_l az_r vddd 0 sg13g2_buf_1
xbclk clk_l clk_r vddd 0 sg13g2_buf_1
xbgain gain_l gain_r vddd 0 sg13g2_buf_1
xuaz az_l az azb vddd vdda 0 level_up
xuclk clk_l clk clkb vddd vdda 0 level_up
xugain gain_l gain_hi gain_hib vddd vdda 0 level_up

* column outputs: +step, -step, then the calibration pattern at G = 10.1 and 9.9
vcs cs_src 0 pwl(0u {cs0} 3.5u {cs0} 3.55u {cs0+step/2} 7.6u {cs0+step/2} 7.65u {cs0} 11.5u {cs0}
+ 11.55u {cs0-step/2} 15.6u {cs0-step/2} 15.65u {cs0} 19.5u {cs0} 19.55u {cs0+half_hi}
+ 23.6u {cs0+half_hi} 23.65u {cs0} 27.5u {cs0} 27.55u {cs0+half_lo} 31.6u {cs0+half_lo} 31.65u {cs0})
vcg cg_src 0 pwl(0u {cg0} 3.5u {cg0} 3.55u {cg0-step/2} 7.6u {cg0-step/2} 7.65u {cg0} 11.5u {cg0}
+ 11.55u {cg0+step/2} 15.6u {cg0+step/2} 15.65u {cg0} 19.5u {cg0} 19.55u {cg0-half_hi}
+ 23.6u {cg0-half_hi} 23.65u {cg0} 27.5u {cg0} 27.55u {cg0-half_lo} 31.6u {cg0-half_lo} 31.65u {cg0})
vref ref_src 0 pwl(0u {ref0} 19.5u {ref0} 19.55u {ref0-ref_cal} 23.6u {ref0-ref_cal} 23.65u {ref0}
+ 27.5u {ref0} 27.55u {ref0-ref_cal} 31.6u {ref0-ref_cal} 31.65u {ref0} 32u {ref0})
vs s_src 0 0.4

* source impedance: RL at mid code in rhigh, so it follows the corner, and the line
xrcs cs_src out_cs 0 rhigh w=1u l=155u m=1 b=0
xrcg cg_src out_cg 0 rhigh w=1u l=155u m=1 b=0
xrref ref_src ref 0 rhigh w=1u l=34u m=1 b=0
rs s_src line_s 5k
ccs out_cs 0 0.8p
ccg out_cg 0 0.8p
cs line_s 0 0.8p
cref ref 0 0.2p

xsub out_cg out_cs line_s ref inp inn az azb gain_hi gain_hib vdda 0 sample_sub
xcomp inp inn az azb clk comp vbn vdda vddd 0 comparator
ccomp comp 0 5f

vhalf half 0 {vdd/2}
vhalfd halfd 0 {vddd/2}

.control
save v(comp) v(clk) v(az) v(inp) v(inn) v(xcomp.q) v(xcomp.late_b) v(xcomp.latch_p) v(xcomp.latch_n) v(half) v(halfd) i(va)
tran 2n 32u
let half = v(half)[0]
let halfd = v(halfd)[0]
let vin = v(inp) - v(inn)
let vlatch = v(xcomp.latch_p) - v(xcomp.latch_n)

* decisions, read while clk is low again so the sr stage must hold them
meas tran comp_1 find v(comp) at=7.9u
meas tran comp_2 find v(comp) at=15.9u
meas tran comp_3 find v(comp) at=23.9u
meas tran comp_4 find v(comp) at=31.9u
let comp_hi = comp_1 gt halfd
let comp_lo = comp_2 gt halfd
let comp_cal_hi = comp_3 gt halfd
let comp_cal_lo = comp_4 gt halfd
echo "comp_hi = $&comp_hi"
echo "comp_lo = $&comp_lo"
echo "comp_cal_hi = $&comp_cal_hi"
echo "comp_cal_lo = $&comp_cal_lo"

* latch resolution from clk to q, both directions
meas tran t_fall trig v(clk) val=$&half td=14u rise=1 targ v(xcomp.q) val=$&half td=14u fall=1
meas tran t_rise trig v(clk) val=$&half td=22u rise=1 targ v(xcomp.q) val=$&half td=22u rise=1
let t_resolve_ns = 1e9 * max(t_fall, t_rise)
echo "t_resolve_ns = $&t_resolve_ns"

* the second stage's release after the first
meas tran t_late trig v(az) val=$&half td=2u fall=1 targ v(xcomp.late_b) val=$&half td=2u rise=1
let t_release_ns = 1e9 * t_late
echo "t_release_ns = $&t_release_ns"

* chain gain and the offset held at the latch inputs, from the two 0.5 mV cycles
* the latch's own offset is not in it; the decisions carry it, divided by gain_column
meas tran vin_hi find vin at=6.95u
meas tran vin_lo find vin at=14.95u
meas tran vlatch_hi find vlatch at=6.95u
meas tran vlatch_lo find vlatch at=14.95u
let attenuation = (vin_hi - vin_lo) / (2 * step)
let preamp_gain = (vlatch_hi - vlatch_lo) / (vin_hi - vin_lo)
let gain_column = (vlatch_hi - vlatch_lo) / (2 * step)
let offset_held_uv = -1e6 * (vlatch_hi + vlatch_lo) / 2 / gain_column
echo "attenuation = $&attenuation"
echo "preamp_gain = $&preamp_gain"
echo "offset_held_uv = $&offset_held_uv"

* settling of the two stages over the last 0.5 us before the latch, in the calibration cycles,
* with the column's own settling (the input's drift times the chain's gain) taken out
meas tran vin_3a find vin at=22.45u
meas tran vin_3b find vin at=22.95u
meas tran vin_4a find vin at=30.45u
meas tran vin_4b find vin at=30.95u
meas tran vlatch_3a find vlatch at=22.45u
meas tran vlatch_3b find vlatch at=22.95u
meas tran vlatch_4a find vlatch at=30.45u
meas tran vlatch_4b find vlatch at=30.95u
let drift_3 = abs((vlatch_3b - vlatch_3a) - preamp_gain * (vin_3b - vin_3a))
let drift_4 = abs((vlatch_4b - vlatch_4a) - preamp_gain * (vin_4b - vin_4a))
let settle_uv = 1e6 * max(drift_3, drift_4) / gain_column
let input_drift_uv = 1e6 * max(abs(vin_3b - vin_3a), abs(vin_4b - vin_4a)) / attenuation
echo "settle_uv = $&settle_uv"
echo "input_drift_uv = $&input_drift_uv"

* current from vdda: the static part is the preamplifier and the bias stand-in
meas tran i_static avg i(va) from=4.5u to=6.9u
meas tran i_avg avg i(va) from=0.5u to=31.5u
let i_preamp_ua = -1e6 * i_static - 1e6 * ibias
let i_vdda_ua = -1e6 * i_avg
echo "i_preamp_ua = $&i_preamp_ua"
echo "i_vdda_ua = $&i_vdda_ua"
.endc
.end
