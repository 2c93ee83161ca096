gain at a fixed code over temperature: pixel a read by an fd step after its balance at -40, 27 and 105 c
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* transient only: klu factors the matrix several times faster than the default solver
.option klu

.param code=32 halfstep=0
.param level=1.6 drop=0.03

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0
vcharge charge 0 0

* pixel a alone; pixel b stays on the line with its select low
vfd_a fda_src 0 pwl(0 {level} 6u {level} 7u {level-drop})
rfd_a fda_src fd_a 10k
vfd_b fdb_src 0 {level}
rfd_b fdb_src fd_b 10k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vrs_b rsb_src 0 0
rrs_b rsb_src rs_b 1k
vbal bal_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
rbal bal_src bal 1k
vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
vzero zero 0 0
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
save v(out_cg) v(line_d_col) v(fd_a)

* each transient solves its own operating point at the new temperature; the gains are
* kept in set variables, since the next transient's plot replaces the last one's vectors
foreach celsius -40 27 105
  option temp=$celsius
  tran 20n 12u
  let diff = v(out_cg) - v(line_d_col)
  meas tran a0 find diff at=5.8u
  meas tran a1 find diff at=11.8u
  meas tran fa0 find v(fd_a) at=5.8u
  meas tran fa1 find v(fd_a) at=11.8u
  let gain = (a0 - a1) / (fa0 - fa1)
  if $celsius lt 0
    set cold = "$&gain"
  end
  if $celsius eq 27
    set room = "$&gain"
  end
  if $celsius gt 27
    set hot = "$&gain"
  end
end

let gain_cold = $cold
let gain_room = $room
let gain_hot = $hot
let drift_cold = 100 * (gain_cold / gain_room - 1)
let drift_hot = 100 * (gain_hot / gain_room - 1)
if abs(drift_cold) gt abs(drift_hot)
  let temp_drift_pct = drift_cold
else
  let temp_drift_pct = drift_hot
end

* least-squares slope over the three temperatures, in %/K of the 27 c gain
let mean_t = (-40 + 27 + 105) / 3
let mean_g = (gain_cold + gain_room + gain_hot) / 3
let sxy = (-40 - mean_t) * (gain_cold - mean_g) + (27 - mean_t) * (gain_room - mean_g) + (105 - mean_t) * (gain_hot - mean_g)
let sxx = (-40 - mean_t)^2 + (27 - mean_t)^2 + (105 - mean_t)^2
let temp_slope_pct_per_k = 100 * sxy / sxx / gain_room
print gain_cold gain_room gain_hot temp_drift_pct temp_slope_pct_per_k
.endc
.end
