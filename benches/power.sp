power of one column over a 10x read cycle, trim fixed at mid code
.include ../netlist/column.spice
.include array.spice
.include hookup.spice
.include controls.spice

* transient only: klu factors the matrix several times faster than the default solver
.option klu

.param code=32 halfstep=1

* the kit's safe-operating-area warnings, off unless a run sets soa=1
.param soa=0
.param swsoa={soa}
.param period=12u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0

* the read of the sequencer, repeated: reset, balance, reset sample, transfer, settle, decide;
* each period starts in reset, balanced and sampling, so that no node floats at the operating point
vrst rst_src 0 pulse({vddd} 0 1u 5n 5n {period-1.51u} {period})
rrst rst_src rst 1k
vbal bal_src 0 pulse({vddd} 0 4u 5n 5n {period-4.01u} {period})
rbal bal_src bal 1k
vaz az_src 0 pulse({vddd} 0 5u 5n 5n {period-5.01u} {period})
raz az_src az 1k
vtx tx_src 0 pulse(0 {vddd} 5.5u 5n 5n 1u {period})
rtx tx_src tx 1k
vlatch latch_src 0 pulse(0 {vddd} 10.5u 5n 5n 0.5u {period})
rlatch latch_src latch 1k
vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vzero zero 0 0
rsel0 zero rd_sel0 1k
rsel1 zero rd_sel1 1k
rsel2 zero rd_sel2 1k
rstep zero ref_step 1k
vrs_b rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}

* photo-charge of half the range at each transfer
vcharge charge 0 0.1

.control
save vdda#branch vddd#branch vref#branch v(vdda) v(vddd) v(vref)
tran 20n 24u
let from_vdda = -v(vdda) * vdda#branch
let from_vddd = -v(vddd) * vddd#branch
let from_vref = -v(vref) * vref#branch
meas tran p_vdda avg from_vdda from=12u to=24u
meas tran p_vddd avg from_vddd from=12u to=24u
meas tran p_vref avg from_vref from=12u to=24u
let p_vdda_uw = p_vdda * 1e6
let p_vddd_uw = p_vddd * 1e6
let p_vref_uw = p_vref * 1e6
let p_uw = p_vdda_uw + p_vddd_uw + p_vref_uw
print p_vdda_uw p_vddd_uw p_vref_uw p_uw
.endc
.end
