* the column's core around the common-mode loop, with cg_amp's vlr input on node sense;
* the deck sets balance and joins sense to vlr
xbias vdda 0 vtap vbn vbt vbp vbpc ok bias
xladder vref 0 0 vdda 0 vdda 0 vdda 0 vdda rd_tap ref_tap vlr_ref vtap ladder
xbuffer rd_tap rd ref_tap ref vref vdda 0 ladder_buffer

* 10x after the balance, mid code, pixel a at its reset level
vhi hi 0 {vdd}
vlo lo 0 0
xload_cs line_d_col vlr vcmfb vbpc hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo lo hi vdda 0 load
xload_cg out_cg vlr vcmfb vbpc en enb hi lo hi lo hi lo hi lo hi lo hi hi lo lo hi vdda 0 load
xcg out_cg line_s_col vbt vbp bal balb hi lo vdda 0 cg_amp
xcm sense vlr_ref vcmfb vbt vbpc hi vdda 0 cm_amp
xtail_1x line_s_col vbn hi lo vdda 0 tail_1x
* sample_sub and comparator load the outputs, sampling
xsample out_cg line_d_col line_s_col ref inp inn hi lo hi lo vdda 0 sample_sub
xcomp inp inn hi lo lo comp vbn vdda vddd 0 comparator
xline_d line_d_col line_d 0 column_line
xline_s line_s_col line_s 0 column_line
xother line_d line_s rd 0 other_rows
xpixel pd fd rd hi lo lo line_d line_s 0 pixel
vfd fd 0 1.6

* a start for the operating point: the column's named nodes at slow_cold (make nodeset)
.include nodeset_core.spice

* balance state (mcg's gate on its drain, cg resistor open) or read state (gate held)
.param balance=1
vbal bal 0 {balance * vdd}
vbalb balb 0 {(1 - balance) * vdd}
ven en 0 {(1 - balance) * vdd}
venb enb 0 {balance * vdd}
* in the read state the held gate is pinned through 1 gohm to the level that the balance set
vhold hold 0 dc 1.3
rhold hold xcg.vg 1g

