* tabard-lna wake bench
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

* clock from its own driver supply, through a kit buffer
vdriver driver 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
xclock clock_source 0 0 driver driver clk sky130_fd_sc_hd__buf_2

* en already high at reset; sleep at 1.55 us, wake at 2.0 us
vreset rst_n 0 pwl(0 0 100n 0 101n {vdd})
venable en 0 pwl(0 {vdd} 1550n {vdd} 1551n 0 2000n 0 2001n {vdd})
vstart cal_start 0 0

* 1 GHz tone of -40 dBm available, from before the wake
vtone tone 0 sin(0 6.3m 1g 1950n)
rsource tone port_in 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f

xdut rf_in rf_out vdda vccd 0 clk rst_n en cal_start cal_done code0 code1 code2 code3 code4 tabard_lna

cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
rload port_out 0 50

* long-sleep state of the ports
* A sleep of a few hundred nanoseconds cannot reach the voltages that leakage leaves at the pads after a long
* sleep, so the bench holds both pads at them from 1.6 to 1.9 us and lets go before the wake. The levels are
* the operating point with en low at tt, from the bench sleep (0.02 to 0.16 V over the corners).
.param sleep_rf_in=0.112 sleep_rf_out=0.077
vhold_in hold_in 0 {sleep_rf_in}
vhold_out hold_out 0 {sleep_rf_out}
vhold_gate hold_gate 0 pwl(0 0 1600n 0 1601n 1 1900n 1 1901n 0)
shold_in rf_in hold_in hold_gate 0 holdswitch
shold_out rf_out hold_out hold_gate 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=10 roff=1e13

.control
set wr_singlescale
set wr_vecnames
save v(tone) v(port_out) v(cal_done) v(en)
* the tone needs small steps, which ngspice does not take for a sine source on its own
tran 20p 2450n 0 20p
wrdata wake.txt v(tone) v(port_out) v(cal_done) v(en)
.endc
.end
