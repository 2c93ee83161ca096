* the column on its two lines, with pixel a on its row lines and pixel b on the deck's
xcolumn vdda vddd 0 vref line_d_col line_s_col rd rs_drv rst_drv tx_drv
+ trim0 trim1 trim2 trim3 trim4 trim5 half gain_hi bal az latch rd_sel0 rd_sel1 rd_sel2 ref_step rs rst tx
+ comp bias_ok out_cg inp inn column
xline_d line_d_col line_d 0 column_line
xline_s line_s_col line_s 0 column_line
xother line_d line_s rd 0 other_rows
xrow_rs rs_drv rs_a 0 row_line
xrow_rst rst_drv rst_a 0 row_line
xrow_tx tx_drv tx_a 0 row_line
xpixel_a fd_a fd_a rd rs_a tx_a rst_a line_d line_s 0 pixel
xpd_a fd_a tx_a charge 0 photodiode
xfd_a fd_a 0 floating_diffusion
xpixel_b fd_b fd_b rd rs_b tx_b rst_b line_d line_s 0 pixel
xfd_b fd_b 0 floating_diffusion

* a start for the operating point: every named node of the column at slow_cold, where gmin
* stepping, source stepping and the transient fallback miss it (make nodeset)
.include nodeset.spice
