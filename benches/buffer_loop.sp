loop gain of the rd and ref buffers from their closed-loop response, with the array and sample_sub as loads
.include array.spice

vdda vdda 0 {vdd}
vref vref 0 3.0

* inputs at the calibration levels through about the ladder's tap resistance
vin_rd in_rd 0 dc 1.615 ac 1
rin_rd in_rd rd_tap 300k
vin_ref in_ref 0 dc 2.4 ac 1
rin_ref in_ref ref_tap 300k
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

* ref drives the two sampling capacitors in series and its wiring
xc2 ref inp cap_cmim w=16.3u l=16.3u m=1
xc1 inp 0 cap_cmim w=16.3u l=16.3u m=1
rinp inp 0 1g
xw_ref ref 0 cap_cmim w=5u l=5u m=1

* a second rd buffer with its wiring alone, for margin against a short array
vin_light in_light 0 dc 1.615 ac 1
rin_light in_light light_tap 300k
xlight light_tap light ref_tap ref_light vref vdda 0 ladder_buffer
xw_light light 0 cap_cmim w=5u l=5u m=1

.control
ac dec 20 1 200meg
let loop_rd = (v(rd) / v(rd_tap)) / (1 - v(rd) / v(rd_tap))
let loop_ref = (v(ref) / v(ref_tap)) / (1 - v(ref) / v(ref_tap))
let loop_light = (v(light) / v(light_tap)) / (1 - v(light) / v(light_tap))
let db_rd = db(loop_rd)
let db_ref = db(loop_ref)
let db_light = db(loop_light)
let ph_rd = 180 + 180 / pi * cph(loop_rd)
let ph_ref = 180 + 180 / pi * cph(loop_ref)
let ph_light = 180 + 180 / pi * cph(loop_light)
meas ac dc_gain_rd_db find db_rd at=1
meas ac dc_gain_ref_db find db_ref at=1
meas ac ugf_rd when db_rd=0
meas ac ugf_ref when db_ref=0
meas ac ugf_light when db_light=0
meas ac pm_rd_deg find ph_rd at=$&ugf_rd
meas ac pm_ref_deg find ph_ref at=$&ugf_ref
meas ac pm_light_deg find ph_light at=$&ugf_light
print dc_gain_rd_db dc_gain_ref_db ugf_rd ugf_ref ugf_light pm_rd_deg pm_ref_deg pm_light_deg
.endc
.end
