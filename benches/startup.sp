bias start-up with the column's mirror loads
.param tramp=1u

* supplies
vramp ramp 0 pwl(0 0 {tramp} {vdd})
rsupply ramp vdda 10
vdrain drain 0 pwl(0 0 {tramp} 1.5)
vreference refsrc 0 3.0
rreference refsrc vref 100

* ladder for the supply sense tap
xladder vref 0 0 vdda 0 vdda 0 vdda rd ref vlr_ref vtap ladder
cline rd 0 1p

xbias vdda 0 vtap vbn vbt vbp vbpc ok bias

* sinks: tail, preamplifier tail, one unit
xtail tail vbn 0 0 sg13_hv_nmos w=32u l=2u ng=16
vtail tail 0 0.4
xpreamp preamp vbn 0 0 sg13_hv_nmos w=16u l=2u ng=8
vpreamp preamp 0 1.0
xsink sink vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
vsink sink 0 1.0

* cascoded sources: both loads, one unit
xloada loada_s vbp vdda vdda sg13_hv_pmos w=32u l=2u ng=8
xloada_c loada vbpc loada_s vdda sg13_hv_pmos w=32u l=1u ng=8
vloada loada drain 0
xloadb loadb_s vbp vdda vdda sg13_hv_pmos w=32u l=2u ng=8
xloadb_c loadb vbpc loadb_s vdda sg13_hv_pmos w=32u l=1u ng=8
vloadb loadb drain 0
xsource source_s vbp vdda vdda sg13_hv_pmos w=4u l=2u ng=1
xsource_c source vbpc source_s vdda sg13_hv_pmos w=4u l=1u ng=1
vsource source drain 0

* ok into a level shifter input
xokp okb ok vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xokn okb ok 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

.csparam tramp={tramp}
.csparam vfinal={vdd}

.control
save v(vdda) v(ok) i(vtail) i(vpreamp) i(vsink) i(vloada) i(vloadb) i(vsource)
let tstop = tramp + 40u
tran 10n $&tstop 0 0.1u
let last = length(time) - 1

* vdda at 90 percent
let v90 = 0.9 * vfinal
meas tran t90 when v(vdda)=$&v90 rise=1

* every load current within 2 percent of its final value
let sink_end = abs(i(vsink)[last])
if sink_end lt 100n
  echo "no bias current at the end of the run"
else
  let bad = time * 0
  foreach load vtail vpreamp vsink vloada vloadb vsource
    let current = i($load)
    let bad = bad + (abs(current / current[last] - 1) gt 0.02)
  end
  let tbad = vecmax(time * (bad gt 0))
  let t_start_us = 1e6 * (tbad - t90)
  * settled before vdda reached 90 percent
  if t_start_us lt 0
    let t_start_us = 0
  end
  print t_start_us
end

let high = v(ok) gt 0.5 * v(vdda)
let ok_final = high[last]
print ok_final
if ok_final gt 0
  let t_ok_us = 1e6 * (vecmax(time * (1 - high)) - t90)
  print t_ok_us
end
.endc
.end
