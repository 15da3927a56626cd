* tabard_lna top level

.subckt tabard_lna rf_in rf_out vdda vccd vss clk rst_n en cal_start gain_low cal_done code0 code1 code2 code3 code4

* logic inputs, received on vccd
xbuf_rst_n rst_n vss vss vccd vccd rst_n_buffered sky130_fd_sc_hd__buf_2
xbuf_en en vss vss vccd vccd en_buffered sky130_fd_sc_hd__buf_2
xbuf_cal_start cal_start vss vss vccd vccd cal_start_buffered sky130_fd_sc_hd__buf_2
xbuf_gain_low gain_low vss vss vccd vccd gain_low_buffered sky130_fd_sc_hd__buf_2

* signal path and bias
xcore rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src vb_cgh vb_sink2 lna_core
xbias vdda vss en_buffered low_gain vb_cg vb_cas vb_cs vb_sf vb_sink vbp vb_cgh vb_sink2 lna_bias
xdac vdda vss en_buffered vbp code0 code1 code2 code3 code4 vg_src cal_dac

* match calibration
xreplica vdda vss rep_en sample step vb_cg vg_src live held cal_replica
xcomparator vdda vss cmp_clk rep_en held live cmp_out cal_comparator
xsar clk rst_n_buffered en_buffered cal_start_buffered gain_low_buffered cmp_out vccd vss sar_code0 sar_code1 sar_code2 sar_code3
+ sar_code4 sar_done sar_rep_en sar_sample sar_step sar_cmp_clk sar_low_gain cal_sar

* logic to analog
xbuf_code0 sar_code0 vss vss vccd vccd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 sar_code1 vss vss vccd vccd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 sar_code2 vss vss vccd vccd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 sar_code3 vss vss vccd vccd code3 sky130_fd_sc_hd__buf_2
xbuf_code4 sar_code4 vss vss vccd vccd code4 sky130_fd_sc_hd__buf_2
xbuf_done sar_done vss vss vccd vccd cal_done sky130_fd_sc_hd__buf_2
xbuf_rep_en sar_rep_en vss vss vccd vccd rep_en sky130_fd_sc_hd__buf_2
xbuf_sample sar_sample vss vss vccd vccd sample sky130_fd_sc_hd__buf_2
xbuf_step sar_step vss vss vccd vccd step sky130_fd_sc_hd__buf_2
xbuf_cmp_clk sar_cmp_clk vss vss vccd vccd cmp_clk sky130_fd_sc_hd__buf_2
xbuf_low_gain sar_low_gain vss vss vccd vccd low_gain sky130_fd_sc_hd__buf_2

.ends tabard_lna
