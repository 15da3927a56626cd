* tabard-lna gain switch bench
.include ../ip/tabard_lna.spice
.include ../ip/lna_core.spice
.include ../ip/lna_bias.spice
.include ../ip/cal_dac.spice
.include ../ip/cal_replica.spice
.include ../ip/cal_comparator.spice
.include ../rtl/cal_sar_cosim.spice

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* clock and logic inputs through kit buffers from their own driver supply
vdriver driver 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
xclock clock_source 0 0 driver driver clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
xreset reset_source 0 0 driver driver rst_n sky130_fd_sc_hd__buf_2
venable enable_source 0 pwl(0 0 10n 0 11n {vdd})
xenable enable_source 0 0 driver driver en sky130_fd_sc_hd__buf_2
vstart start_source 0 0
xstart start_source 0 0 driver driver cal_start sky130_fd_sc_hd__buf_2

* gain_low high at 1597 ns and low at 1897 ns, after power-on calibration
* Each edge comes 2 ns after a falling clock edge, just too late for the sample there, so the mode
* reaches the analog one whole cycle and a half later, the longest that cal_sar allows.
vgain gain_source 0 pwl(0 0 1597n 0 1598n {vdd} 1897n {vdd} 1898n 0)
xgain gain_source 0 0 driver driver gain_low sky130_fd_sc_hd__buf_2

* 1 GHz tone of -40 dBm available
.param tone_start=1500n
vtone tone 0 sin(0 6.3m 1g {tone_start})
rsource tone port_in 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f

* time-step pacer, not connected to the amplifier, as in the wake bench
vpace pace 0 sin(0 1 3g {tone_start})
cpace pace 0 1p

xdut rf_in rf_out vdda vccd 0 clk rst_n en cal_start gain_low cal_done code0 code1 code2 code3 code4 tabard_lna

cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
rload port_out 0 50

.control
set wr_singlescale
set wr_vecnames
save v(tone) v(port_out) v(cal_done) v(gain_low)
tran 0.5n 2197n
wrdata gain_switch.txt v(tone) v(port_out) v(cal_done) v(gain_low)
.endc
.end
