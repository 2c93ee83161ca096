loop gain of the rd and ref buffers from their closed-loop response, each at both ends of its load range
.include array.spice

vdda vdda 0 {vdd}
vref vref 0 3.0

* inputs at the calibration levels through about the ladder's tap resistance
vin_rd in_rd 0 dc 1.645 ac 1
rin_rd in_rd rd_tap 300k
vin_ref in_ref 0 dc 2.4 ac 1
rin_ref in_ref ref_tap 300k

* heavy loads: rd on the full array, ref on sample_sub and the comparator's first stage
xbuffer rd_tap rd ref_tap ref vref vdda 0 ladder_buffer

* rd carries the other rows, whose gates couple it to line_s, and its wiring; the source
* line sits behind about the follower's output resistance
xother line_d line_s rd 0 other_rows
xpixel_b fd_b fd_b rd 0 0 vdda line_d line_s 0 pixel
xline_s line_s_col line_s 0 column_line
vls ls_src 0 0.5
rls ls_src line_s_col 25k
vld line_d 0 1.45
xw_rd rd 0 cap_cmim w=5u l=5u m=1

* ref drives the capacitor pair of inp and its wiring; the outputs that the other plates
* sit on are quiet at these frequencies
vout out_dc 0 1.45
xsample out_dc out_dc out_dc ref inp inn lo hi hi lo vdda 0 sample_sub
xw_ref ref 0 cap_cmim w=5u l=5u m=1

* the first preamplifier holds its inputs (az low); 1 gohm to its own outputs gives them the
* autozero level at dc and nothing at these frequencies
vhi hi 0 {vdd}
vlo lo 0 0
xfirst inp inn outp outn lo hi vbn vdda 0 preamp
rinp inp outn 1g
rinn inn outp 1g
ibias vdda vbn 1u
xdiode vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* light loads, a second buffer: rd with its wiring alone (a short array), ref with the two
* sampling capacitors in series and no comparator
vin_light in_light 0 dc 1.645 ac 1
rin_light in_light light_tap 300k
xlight light_tap light ref_tap ref_light vref vdda 0 ladder_buffer
xw_light light 0 cap_cmim w=5u l=5u m=1
xc2 ref_light inp_light cap_cmim w=16.3u l=16.3u m=1
xc1 inp_light 0 cap_cmim w=16.3u l=16.3u m=1
rinp_light inp_light 0 1g
xw_ref_light ref_light 0 cap_cmim w=5u l=5u m=1

.control
ac dec 20 1 200meg
let loop_rd = (v(rd) / v(rd_tap)) / (1 - v(rd) / v(rd_tap))
let loop_light = (v(light) / v(light_tap)) / (1 - v(light) / v(light_tap))
let loop_ref = (v(ref) / v(ref_tap)) / (1 - v(ref) / v(ref_tap))
let loop_ref_light = (v(ref_light) / v(ref_tap)) / (1 - v(ref_light) / v(ref_tap))
let db_rd = db(loop_rd)
let db_light = db(loop_light)
let db_ref = db(loop_ref)
let db_ref_light = db(loop_ref_light)
let ph_rd = 180 + 180 / pi * cph(loop_rd)
let ph_light = 180 + 180 / pi * cph(loop_light)
let ph_ref = 180 + 180 / pi * cph(loop_ref)
let ph_ref_light = 180 + 180 / pi * cph(loop_ref_light)
meas ac dc_gain_rd_db find db_rd at=1
meas ac dc_gain_ref_db find db_ref at=1
meas ac ugf_rd_full when db_rd=0
meas ac ugf_rd_light when db_light=0
meas ac ugf_ref_comp when db_ref=0
meas ac ugf_ref_caps when db_ref_light=0
meas ac pm_rd_full_deg find ph_rd at=$&ugf_rd_full
meas ac pm_rd_light_deg find ph_light at=$&ugf_rd_light
meas ac pm_ref_comp_deg find ph_ref at=$&ugf_ref_comp
meas ac pm_ref_caps_deg find ph_ref_light at=$&ugf_ref_caps

* each buffer is judged at the worse end of its load range
let pm_rd_deg = min(pm_rd_full_deg, pm_rd_light_deg)
let pm_ref_deg = min(pm_ref_comp_deg, pm_ref_caps_deg)
print dc_gain_rd_db dc_gain_ref_db ugf_rd_full ugf_rd_light ugf_ref_comp ugf_ref_caps
print pm_rd_full_deg pm_rd_light_deg pm_rd_deg pm_ref_comp_deg pm_ref_caps_deg pm_ref_deg
.endc
.end
