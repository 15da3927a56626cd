* tabard-lna long-sleep port levels
.include ../ip/tabard_lna.spice
.include ../ip/lna_core.spice
.include ../ip/lna_bias.spice
.include ../ip/cal_dac.spice
.include ../ip/cal_replica.spice
.include ../ip/cal_comparator.spice
.include ../build/synth/cal_sar.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vclock clk 0 0
vreset rst_n 0 {vdd}
venable en 0 0
vstart cal_start 0 0

rsource port_in 0 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f

xdut rf_in rf_out vdda vccd 0 clk rst_n en cal_start cal_done code0 code1 code2 code3 code4 tabard_lna

cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
rload port_out 0 50

* After a long sleep every capacitor has stopped charging, so the operating point with en low is that state.
.control
op
let sleep_rf_in = v(rf_in)
let sleep_rf_out = v(rf_out)
print sleep_rf_in sleep_rf_out
.endc
.end
