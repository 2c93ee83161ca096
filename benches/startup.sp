bias start-up with the column's loads on its outputs: supply ramps of 1 us and 1 ms, vref late
.param tramp=1u vref_delay=0

* supplies; vref ramps as vdda does, together with it or vref_delay after it
vramp ramp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply ramp vdda 10
vreference refsrc 0 dc 3.0 pwl(0 0 {vref_delay} 0 {vref_delay+tramp} 3.0)
rreference refsrc vref 100

* ladder for the supply sense tap
xladder vref 0 0 vdda 0 vdda 0 vdda 0 vdda rd_tap ref_tap vlr_ref vtap ladder

xbias vdda 0 vtap vbn vbt vbp vbpc ok bias

* loads as in the column: twelve tail units on vbt, the comparator's nine units on vbn,
* the cascode shift source on vbp and the cascode gates on vbpc
xtail tail vbt 0 0 sg13_hv_nmos w=150u l=3.2u ng=24
vtail tail 0 0.4
xcomparator comparator vbn 0 0 sg13_hv_nmos w=36u l=4u ng=9
vcomparator comparator 0 1.0
xsource source vbp vdda vdda sg13_hv_pmos w=11.5u l=4u ng=1
vsource source 0 1.5
xcascodes vdda vbpc vdda vdda sg13_hv_pmos w=48u l=1u ng=12

* ok into level_down's input stage, which runs on vddd
vddd vddd 0 {vddd}
xokp okb ok vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1
xokn okb ok 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
* the operating point that gives the running currents starts from the column's running state
* (make nodeset), since the bias also has a state without current, which the operating point
* found at slow_cold
.include nodeset_core.spice

.csparam tramp={tramp}
.csparam vfinal={vdd}
.csparam vref_delay={vref_delay}

.control
* the currents the bias holds at this corner, from its operating point at full supply
op
let tail_op = abs(i(vtail))
let comparator_op = abs(i(vcomparator))
let source_op = abs(i(vsource))
let tail_op_ua = 1e6 * tail_op
print tail_op_ua
if tail_op lt 2e-6
  echo "the operating point holds no bias current"
end

save v(vdda) v(vref) v(ok) v(xbias.kick) i(vtail) i(vcomparator) i(vsource)
let tstop = vref_delay + tramp + 40u
tran 10n $&tstop 0 0.1u
let last = length(time) - 1

* vdda at 90 percent
let v90 = 0.9 * vfinal
meas tran t90 when v(vdda)=$&v90 rise=1

* every current within 2 percent of its operating-point value and the start-up injection off;
* a bias that never gets there within the run reads as the whole record
let tail_end = abs(i(vtail)[last])
let kick_end = v(xbias.kick)[last]
print kick_end
let t_start_us = 1e6 * (time[last] - t90)
if op1.tail_op gt 2e-6
  if tail_end gt 2e-6
    if kick_end lt 0.2
      let bad = (abs(abs(i(vtail)) / op1.tail_op - 1) gt 0.02)
      let bad = bad + (abs(abs(i(vcomparator)) / op1.comparator_op - 1) gt 0.02)
      let bad = bad + (abs(abs(i(vsource)) / op1.source_op - 1) gt 0.02)
      if bad[last] eq 0
        let tbad = vecmax(time * (bad gt 0))
        let t_start_us = 1e6 * (tbad - t90)
      end
    end
  end
end
* settled before vdda reached 90 percent
if t_start_us lt 0
  let t_start_us = 0
end
print t_start_us

let high = v(ok) gt 0.5 * v(vdda)
let ok_final = high[last]
print ok_final

* both supplies where ok rises for the last time; ok must wait for vdda above 2.9 V and for
* vref, whose threshold the margin is judged against
meas tran t_vref when v(vref)=2.7 rise=1
if ok_final gt 0
  let t_rise = vecmax(time * (1 - high))
  let t_ok_us = 1e6 * (t_rise - t90)
  meas tran vdda_at_ok find v(vdda) at=$&t_rise
  meas tran vref_at_ok find v(vref) at=$&t_rise
  let vref_wait_us = 1e6 * (t_rise - t_vref)
  let vref_margin_v = vref_at_ok - 2.7
  print t_ok_us vdda_at_ok vref_at_ok vref_wait_us vref_margin_v
end
.endc
.end
