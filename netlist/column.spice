* column readout: everything but the pixel array
.include comparator.spice

.subckt column vdda vddd vss vref line_d line_s rd rs_drv rst_drv tx_drv
+ trim0 trim1 trim2 trim3 trim4 trim5 half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step rs rst tx
+ comp bias_ok out_cg inp inn

* controls to vdda
xup_t0 trim0 t0 t0b vddd vdda vss level_up
xup_t1 trim1 t1 t1b vddd vdda vss level_up
xup_t2 trim2 t2 t2b vddd vdda vss level_up
xup_t3 trim3 t3 t3b vddd vdda vss level_up
xup_t4 trim4 t4 t4b vddd vdda vss level_up
xup_t5 trim5 t5 t5b vddd vdda vss level_up
xup_half half h hb vddd vdda vss level_up
xup_gain gain_hi g gb vddd vdda vss level_up
xup_bal bal b bb vddd vdda vss level_up
xup_az az a ab vddd vdda vss level_up
xup_latch latch l lb vddd vdda vss level_up
xup_r0 rd_sel0 r0 r0b vddd vdda vss level_up
xup_r1 rd_sel1 r1 r1b vddd vdda vss level_up
xup_r2 rd_sel2 r2 r2b vddd vdda vss level_up
xup_step ref_step s sb vddd vdda vss level_up

* the cg-side resistor opens during the balance, so mcg takes its own source's current
xinv_bal bal_n bal vddd vss sg13g2_inv_1
xand_en en_d gain_hi bal_n vddd vss sg13g2_and2_1
xup_en en_d e eb vddd vdda vss level_up

* row drivers
xup_rs rs rs_drv rs_drvb vddd vdda vss level_up
xup_tx tx tx_drv tx_drvb vddd vdda vss level_up
xup_rst rst rst_up rst_upb vddd vdda vss level_up
* slow rst edge: a smaller reset pedestal on fd
xr_rst rst_up rst_drv vss rhigh w=0.5u l=40u m=1 b=0

* bias and references
xbias vdda vss vtap vbn vbt vbp vbpc ok bias
xladder vref vss r0 r0b r1 r1b r2 r2b s sb rd_tap ref_tap vlr_ref vtap ladder
xbuffer rd_tap rd ref_tap ref vref vdda vss ladder_buffer
xdown_ok ok bias_ok vddd vss level_down

* amplifier: in 1x both bypasses tie the outputs and, through the resistors, vlr to vdda
xload_cs line_d vlr vcmfb vbpc vdda vss g t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b h hb vdda vss load
xload_cg out_cg vlr vcmfb vbpc e eb g t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b h hb vdda vss load
xcg out_cg line_s vbt vbp b bb g gb vdda vss cg_amp
xcm vlr vlr_ref vcmfb vbt vbpc g vdda vss cm_amp
xtail_1x line_s vbn g gb vdda vss tail_1x

* sampling and decision
xsample out_cg line_d line_s ref inp inn a ab g gb vdda vss sample_sub
xcomp inp inn a ab l comp vbn vdda vddd vss comparator

* estimated wire loads, 200 um of metal 2 on each long net
xw_cg out_cg vss cap_cmim w=5u l=5u m=1
xw_cs line_d vss cap_cmim w=5u l=5u m=1
xw_ref ref vss cap_cmim w=5u l=5u m=1
xw_rd rd vss cap_cmim w=5u l=5u m=1
xw_vlr vlr vss cap_cmim w=3u l=3u m=1
.ends column
