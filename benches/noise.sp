input-referred noise at 10x: .noise in the signal phase after the balance, source on fd, trim at the code for a gain of 10, beside a plain follower
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* klu for the trim search's transients; ngspice has no .noise under it, so the operating
* points and the small-signal runs go back to the default solver
.option klu

.param code=32 halfstep=0 az_level=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0
vcharge charge 0 0

* fd driven by the noise input; the transient steps it by 30 mV for the trim search
vfd fd_a 0 dc 1.645 ac 1 pwl(0 1.645 6u 1.645 7u 1.615)
vbal bal_src 0 dc 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
rbal bal_src bal 1k

* in a dc analysis the held nodes would float on the leakage of their switches, so they are
* pinned through noiseless 1 gohm to the levels that the transient left; above 1 khz they hold
vhold hold 0 dc 1.3
rhold hold xcolumn.xcg.vg 1g noisy=0
vhold_p hold_p 0 dc 1.5
rhold_p hold_p inp 1g noisy=0
vhold_n hold_n 0 dc 1.5
rhold_n hold_n inn 1g noisy=0
* the latch inputs float behind the second stage's open reset switches in the signal phase
rhold_lp xcolumn.xcomp.latch_p xcolumn.xcomp.xsecond.level 1g noisy=0
rhold_ln xcolumn.xcomp.latch_n xcolumn.xcomp.xsecond.level 1g noisy=0

* the die temperature as a node, for the sampled noise below
btemperature temperature 0 v = temper

* a plain source follower of the same pixel device on half the tail, from the same bias
xfollower vdda fd_a follower 0 sg13_hv_nmos w=1u l=1u ng=1
xsink1 follower xcolumn.vbt 0 0 sg13_hv_nmos w=12.5u l=3.2u ng=2
xsink2 follower xcolumn.vbt 0 0 sg13_hv_nmos w=12.5u l=3.2u ng=2
xsink3 follower xcolumn.vbt 0 0 sg13_hv_nmos w=12.5u l=3.2u ng=2
xsink4 follower xcolumn.vbt 0 0 sg13_hv_nmos w=12.5u l=3.2u ng=2
vgain gain_hi 0 {vddd}
vrs rs 0 {vddd}
vzero zero 0 0
* az high through the transients, low (the signal phase) in the noise run
vaz az_src 0 {vddd * az_level} pwl(0 {vddd} 1 {vddd})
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
save v(out_cg) v(line_d_col) v(xcolumn.xcg.vg)
set code = 0
set bit = 32
repeat 6
  let trial = $code + $bit
  set trial = $&trial
  alterparam code = $trial
  reset
  tran 20n 10u
  let diff = v(out_cg) - v(line_d_col)
  meas tran before find diff at=5.8u
  meas tran after find diff at=10u
  let gain = (before - after) / 0.03
  if gain lt 10
    set code = $trial
  end
  let bit = $bit / 2
  set bit = $&bit
end
alterparam code = $code
alterparam halfstep = 1
reset
tran 20n 6u
meas tran vg_held find v(xcolumn.xcg.vg) at=5.8u
meas tran inp_held find v(inp) at=5.8u
meas tran inn_held find v(inn) at=5.8u
meas tran celsius find v(temperature) at=5.8u
set celsius = $&celsius
print vg_held
set vg_held = $&vg_held
alter vhold_p = $&inp_held
alter vhold_n = $&inn_held

* the gate drifts on its switches' leakage against the 1 gohm pin, so the pin's level is
* set by secant steps until the operating point has the gate at its held value
alter vhold = $vg_held
* ngspice's transient fallback for an operating point takes each source's time-zero value, which
* for az and bal is high: without these its state is the balance phase, out_cg on the gate
option sparse
alter @vaz[pwl] = [ 0 0 1 0 ]
alter @vbal[pwl] = [ 0 0 1 0 ]
op
let gate = v(xcolumn.xcg.vg)
set gate_low = $&gate
* a 10 mV trial step keeps the pair near its balance; 0.1 V unbalanced it so far at slow_cold
* that the operating point failed
let raised = $vg_held + 0.01
set raised = $&raised
alter vhold = $raised
op
let slope = (v(xcolumn.xcg.vg) - $gate_low) / 0.01
set slope = $&slope
let pin = $vg_held + ($vg_held - $gate_low) / $slope
set pin = $&pin
alter vhold = $pin
op
let pin = $pin + ($vg_held - v(xcolumn.xcg.vg)) / $slope
set pin = $&pin
alter vhold = $pin
op
let pin = $pin + ($vg_held - v(xcolumn.xcg.vg)) / $slope
set pin = $&pin
alter vhold = $pin
op
let vg_pin_error_mv = 1000 * (v(xcolumn.xcg.vg) - $vg_held)
print vg_pin_error_mv
set pin_error = $&vg_pin_error_mv

ac lin 1 10k 10k
let gain_10k = mag(v(out_cg) - v(line_d_col))
let follower_gain = mag(v(follower))
let attenuation = mag(v(inp) - v(inn)) / gain_10k
echo "code = $code"
print gain_10k follower_gain attenuation
set gain_value = $&gain_10k
set attenuation_value = $&attenuation
noise v(out_cg, line_d_col) vfd dec 20 1k 1meg 1
let vn_uv = inoise_total * 1e6
* a figure only from the signal phase: a gain at 10 khz far from 10 or a gate off its held
* level means the operating point is another state of the column, and the run gives no value
if $gain_value gt 5 and $gain_value lt 20 and abs($pin_error) lt 0.5
  print vn_uv
else
  echo "noise: the operating point is not the signal phase; no figure"
end
print onoise_total
print all > shares.txt
* the densities are in the plot before the totals
setplot previous
wrdata noise_column.txt inoise_spectrum
setplot next
set vn_value = $&vn_uv

* the plain follower, over the same band
noise v(follower) vfd dec 20 1k 1meg 1
let follower_uv = inoise_total * 1e6
let ratio_to_follower = $vn_value / follower_uv
print follower_uv ratio_to_follower
setplot previous
wrdata noise_follower.txt inoise_spectrum
setplot next

* outside .noise: the reset levels sampled on the comparator's inputs when az opens, once
* a read, referred to fd through the sampling attenuation and the gain
let capacitance = 2 * 16.3e-6 * 16.3e-6 * 1.5e-3
let ktc_uv = 1e6 * sqrt(2 * 1.380649e-23 * ($celsius + 273.15) / capacitance) / $attenuation_value / $gain_value
let vn_with_ktc_uv = sqrt($vn_value^2 + ktc_uv^2)
print ktc_uv vn_with_ktc_uv
.endc
.end
