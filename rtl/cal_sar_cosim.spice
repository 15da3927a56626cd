* cal_sar as Icarus Verilog inside ngspice (d_cosim)

.subckt cal_sar clk rst_n en cal_start gain_low cmp_out vccd vss code0 code1 code2 code3 code4 cal_done rep_en sample step
+ cmp_clk low_gain
abridge_in [clk rst_n en cal_start gain_low cmp_out] [d_clk d_rst_n d_en d_cal_start d_gain_low d_cmp_out] cal_sar_in
alogic [d_clk d_rst_n d_en d_cal_start d_gain_low d_cmp_out]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done d_rep_en d_sample d_step d_cmp_clk d_low_gain] cal_sar_logic
abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done d_rep_en d_sample d_step d_cmp_clk d_low_gain]
+ [code4 code3 code2 code1 code0 cal_done rep_en sample step cmp_clk low_gain] cal_sar_out

* bridges as fast as the kit gates behind them, not the 1 ns default
.model cal_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cal_sar_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
.ends cal_sar
