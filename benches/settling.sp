settling at 10x: the transfer step of a read after a saturated 10x row, and of the first 10x read after a 1x row
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* transient only: klu factors the matrix several times faster than the default solver
.option klu

.param code=32 halfstep=0
.param level=1.645

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0
vcharge charge 0 0

* pixel b saturates the 10x row until 8 us, then pixel a is selected and balanced
vfd_b fdb_src 0 pwl(0 {level} 5u {level} 5.1u 1.0)
rfd_b fdb_src fd_b 10k
vrs_b rsb_src 0 pwl(0 {vdd} 8u {vdd} 8.02u 0)
rrs_b rsb_src rs_b 1k
vrs rs_src 0 pwl(0 0 8u 0 8.005u {vddd})
rrs rs_src rs 1k
* transfer steps of 40 mV on pixel a at 16 us, and at 31 us after the 1x row
vfd_a fda_src 0 pwl(0 {level} 16u {level} 16.05u {level-0.04} 20u {level-0.04} 20.05u {level}
+ 31u {level} 31.05u {level-0.04})
rfd_a fda_src fd_a 10k
* 1x from 20 to 26 us, then 10x again and a balance
vgain gain_src 0 pwl(0 {vddd} 20u {vddd} 20.005u 0 26u 0 26.005u {vddd})
rgain gain_src gain_hi 1k
* the run starts balanced, which also gives the held gate a dc point
vbal bal_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 8.5u 0 8.505u {vddd} 11.5u {vddd} 11.505u 0
+ 26.5u 0 26.505u {vddd} 29.5u {vddd} 29.505u 0)
rbal bal_src bal 1k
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
* should a trial's operating point need ngspice's transient fallback (slow_cold did on earlier
* seeds), its default 100 ns steps over 10 us stop on a time step too small; 10 ns over 20 us reach it
optran 1 1 1 10n 20u 0
save v(out_cg) v(line_d_col)
* trim search for a gain of 10 in short runs, as in the linearity bench
set code = 0
set bit = 32
repeat 6
  let trial = $code + $bit
  set trial = $&trial
  alterparam code = $trial
  reset
  tran 20n 20u
  let diff = v(out_cg) - v(line_d_col)
  meas tran before find diff at=15.9u
  meas tran after find diff at=19.9u
  let gain = (before - after) / 0.04
  if gain lt 10
    set code = $trial
  end
  let bit = $bit / 2
  set bit = $&bit
end
alterparam code = $code
alterparam halfstep = 1
reset
echo "code = $code"
tran 10n 36u
let out = v(out_cg) - v(line_d_col)
wrdata settling.txt out
.endc
.end
