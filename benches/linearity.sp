linearity at 10x: trim search for a gain of 10, then a slow ramp of fd
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* transient only: klu factors the matrix several times faster than the default solver
.option klu

.param code=32 halfstep=0 final=0
.param level=1.645
.param drop={final ? 0.075 : 0.03}
.param tdrop={final ? 40u : 1u}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0
vcharge charge 0 0

* fd held by the bench through 10 kohm: reset and transfer gates stay off
vfd fd_src 0 pwl(0 {level} 6u {level} {6u+tdrop} {level-drop})
rfd fd_src fd_a 10k

vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
* the run starts balanced, which also gives the held gate a dc point
vbal bal_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
rbal bal_src bal 1k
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
vrow_b_off rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}

.control
save v(out_cg) v(line_d_col) v(fd_a)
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
alterparam final = 1
reset
* the record starts 2 us into the ramp, so the output's lag behind the ramp is constant
tran 50n 46u 8u
echo "code = $code"
let out = v(out_cg) - v(line_d_col)
wrdata linearity.txt v(fd_a) out
.endc
.end
