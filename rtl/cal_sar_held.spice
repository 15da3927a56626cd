* cal_sar outputs held at a code, for the small-signal runs

.subckt cal_sar clk rst_n en cal_start gain_low cmp_out vccd vss code0 code1 code2 code3 code4 cal_done rep_en sample step
+ cmp_clk low_gain
vcode0 code0 vss {held_code0 * vdd}
vcode1 code1 vss {held_code1 * vdd}
vcode2 code2 vss {held_code2 * vdd}
vcode3 code3 vss {held_code3 * vdd}
vcode4 code4 vss {held_code4 * vdd}
vdone cal_done vss {vdd}
vrep_en rep_en vss {held_replica * vdd}
vsample sample vss {held_replica * vdd}
vstep step vss 0
vcmp_clk cmp_clk vss 0
vlow_gain low_gain vss {held_low_gain * vdd}
.ends cal_sar
