* tabard-lna power-down bench
.include ../ip/tabard_lna.spice
.include ../ip/lna_core.spice
.include ../ip/lna_bias.spice
.include ../ip/cal_dac.spice
.include ../ip/cal_replica.spice
.include ../ip/cal_comparator.spice
.include ../build/synth/cal_sar.spice

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* clock from its own driver supply, running through the whole sleep
vdriver driver 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
xclock clock_source 0 0 driver driver clk sky130_fd_sc_hd__buf_2

* reset, then power-down with the reset code held
vreset rst_n 0 pwl(0 0 100n 0 101n {vdd})
venable en 0 0
vstart cal_start 0 0

* board
rsource port_in 0 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f

xdut rf_in rf_out vdda vccd 0 clk rst_n en cal_start cal_done code0 code1 code2 code3 code4 tabard_lna

cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
rload port_out 0 50

* The run starts from the operating point with en low, which is the state a long sleep leaves. Starting from
* a running state instead, the 100 pF blocks would hold the pads up for about 100 us and hide the lasting current.

* both supplies over whole clock cycles, in two halves to show that the current has stopped drifting
.tran 1n 3020n
.meas tran analog_first avg i(vdda) from=1020n to=2020n
.meas tran logic_first avg i(vccd) from=1020n to=2020n
.meas tran analog_second avg i(vdda) from=2020n to=3020n
.meas tran logic_second avg i(vccd) from=2020n to=3020n
.meas tran current_ua param='-1e6 * (analog_first + logic_first + analog_second + logic_second) / 2'
.meas tran analog_ua param='-1e6 * (analog_first + analog_second) / 2'
.meas tran logic_ua param='-1e6 * (logic_first + logic_second) / 2'
.meas tran drift_ua param='1e6 * abs(analog_second + logic_second - analog_first - logic_first)'
.end
