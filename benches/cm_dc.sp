common-mode loop at dc: the loads' current off by 3% of the tail, vlr against its tap
.include ../netlist/column.spice
.include array.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0

.include cm_core.spice
vsense sense vlr 0

* the planted error: 3% of the 16 uA tail added to the cs load
ierror vdda line_d_col 0.48u

.control
* should a sample's operating point need ngspice's transient fallback (three did on earlier
* seeds), its default 100 ns steps over 10 us stop on a time step too small; 10 ns over 20 us reach it
optran 1 1 1 10n 20u 0
op
let vlr_error_mv = 1000 * (v(vlr) - v(vlr_ref))
let out_cm = (v(out_cg) + v(line_d_col)) / 2
let vg_balanced = v(xcg.vg)
set held = $&vg_balanced
print vlr_error_mv out_cm
alterparam balance = 0
reset
alter vhold = $held
op
let vlr_error_mv = 1000 * (v(vlr) - v(vlr_ref))
let out_cm = (v(out_cg) + v(line_d_col)) / 2
print vlr_error_mv out_cm
.endc
.end
