ladder ratio of ten reference units to the 30 mV rd step, at the taps and after the buffers
.include ../netlist/column.spice

vsupply vdda 0 {vdd}
vreference refsrc 0 3.0
rreference refsrc vref 100

* code 2 with the reference high, then code 3 with the reference low, as in a calibration
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 {vdd}
rsel1 sel1_src sel1 1k
vsel2 sel2_src 0 0
rsel2 sel2_src sel2 1k
vstep step_src 0 0
rstep step_src step 1k
vsel0b sel0b_src 0 {vdd}
rsel0b sel0b_src sel0b 1k
vsel1b sel1b_src 0 0
rsel1b sel1b_src sel1b 1k
vsel2b sel2b_src 0 {vdd}
rsel2b sel2b_src sel2b 1k
vstepb stepb_src 0 {vdd}
rstepb stepb_src stepb 1k

xladder vref 0 sel0 sel0b sel1 sel1b sel2 sel2b step stepb rd_tap ref_tap vlr_ref vtap ladder
xbuffer rd_tap rd ref_tap ref vref vdda 0 ladder_buffer
xload rd 0 cap_cmim w=48u l=48u m=1

* the decoder's series nodes float between two open devices, and at slow_cold the operating
* point of some codes failed without a start
.nodeset v(rd)=1.6 v(rd_tap)=1.6 v(ref)=2.4 v(ref_tap)=2.4
.nodeset v(xladder.x0)=3 v(xladder.x1)=3 v(xladder.x2)=3 v(xladder.x3)=3
.nodeset v(xladder.y0)=3 v(xladder.y1)=3 v(xladder.y2)=3 v(xladder.y3)=3

.control
op
let tap_step_mv = 1000 * (v(xladder.vb_reset) - v(xladder.vb_step))
let reset_offset_mv = 1000 * (v(xladder.vb_cal) - v(xladder.vb_reset))
let pedestal_mv = 1000 * (v(xladder.vb) - v(xladder.vb_cal))
let tap_ref_mv = 1000 * (v(xladder.ref_hi) - v(xladder.ref_lo))
let tap_ratio_err_pct = 100 * (tap_ref_mv / (10 * tap_step_mv) - 1)
let vb_level = v(xladder.vb)
let vlr_level = v(vlr_ref)
let vtap_level = v(vtap)
let rd_top_level = v(xladder.rd_top)
let vref_ua = -1e6 * i(vreference)
let buffer_ua = -1e6 * i(vsupply)
print vb_level vlr_level vtap_level rd_top_level pedestal_mv reset_offset_mv tap_step_mv tap_ref_mv tap_ratio_err_pct vref_ua buffer_ua

* the second operating point opens a new plot, so the first one's outputs travel in variables
let rd_first = v(rd)
let ref_first = v(ref)
let supply = v(vdda)
set rd_first = "$&rd_first"
set ref_first = "$&ref_first"
set supply = "$&supply"
alter vsel0 $supply
alter vsel0b 0
alter vstep $supply
alter vstepb 0
op
let step_mv = 1000 * ($rd_first - v(rd))
let ref_mv = 1000 * ($ref_first - v(ref))
let ratio_err_pct = 100 * (ref_mv / (10 * step_mv) - 1)
print step_mv ref_mv ratio_err_pct

* every code at the rd tap; codes 5 to 7 are never driven and give the 1x top
alter vsel0 0
alter vsel0b $supply
alter vsel1 0
alter vsel1b $supply
alter vsel2 0
alter vsel2b $supply
op
let code0_v = v(rd_tap)
print code0_v
alter vsel0 $supply
alter vsel0b 0
alter vsel1 0
alter vsel1b $supply
alter vsel2 0
alter vsel2b $supply
op
let code1_v = v(rd_tap)
print code1_v
alter vsel0 0
alter vsel0b $supply
alter vsel1 $supply
alter vsel1b 0
alter vsel2 0
alter vsel2b $supply
op
let code2_v = v(rd_tap)
print code2_v
alter vsel0 $supply
alter vsel0b 0
alter vsel1 $supply
alter vsel1b 0
alter vsel2 0
alter vsel2b $supply
op
let code3_v = v(rd_tap)
print code3_v
alter vsel0 0
alter vsel0b $supply
alter vsel1 0
alter vsel1b $supply
alter vsel2 $supply
alter vsel2b 0
op
let code4_v = v(rd_tap)
print code4_v
alter vsel0 $supply
alter vsel0b 0
alter vsel1 0
alter vsel1b $supply
alter vsel2 $supply
alter vsel2b 0
op
let code5_v = v(rd_tap)
print code5_v
alter vsel0 0
alter vsel0b $supply
alter vsel1 $supply
alter vsel1b 0
alter vsel2 $supply
alter vsel2b 0
op
let code6_v = v(rd_tap)
print code6_v
alter vsel0 $supply
alter vsel0b 0
alter vsel1 $supply
alter vsel1b 0
alter vsel2 $supply
alter vsel2b 0
op
let code7_v = v(rd_tap)
print code7_v
.endc
.end
