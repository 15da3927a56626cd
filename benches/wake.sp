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

* clock and logic inputs through kit buffers from their own driver supply
vdriver driver 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
xclock clock_source 0 0 driver driver clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
xreset reset_source 0 0 driver driver rst_n sky130_fd_sc_hd__buf_2
vstart start_source 0 0
xstart start_source 0 0 driver driver cal_start sky130_fd_sc_hd__buf_2

* high gain
vgain gain_source 0 0
xgain gain_source 0 0 driver driver gain_low sky130_fd_sc_hd__buf_2

* en low in the starting long-sleep state, high before reset ends, sleep at 1.55 us, wake at 2.0 us
venable enable_source 0 pwl(0 0 10n 0 11n {vdd} 1550n {vdd} 1551n 0 2000n 0 2001n {vdd})
xenable enable_source 0 0 driver driver en sky130_fd_sc_hd__buf_2

* 1 GHz tone of -40 dBm available, from before the wake
.param tone_start=1950n
vtone tone 0 sin(0 6.3m 1g {tone_start})
rsource tone port_in 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f

* time-step pacer, not connected to the amplifier
* A sine sets no breakpoints and the tone is too small for the truncation-error control, so without help ngspice
* steps over it in up to 0.5 ns. A 1 V, 3 GHz sine on an ideal capacitor, starting with the tone, holds the steps
* near 20 ps through the tone window only. A 20 ps maximum step over the whole run took 18 minutes at tt, against
* 7 minutes with the pacer (note on the time step of the wake bench).
vpace pace 0 sin(0 1 3g {tone_start})
cpace pace 0 1p

xdut rf_in rf_out vdda vccd 0 clk rst_n en cal_start gain_low cal_done code0 code1 code2 code3 code4 tabard_lna

cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
rload port_out 0 50

* long-sleep state of the ports
* A sleep of a few hundred nanoseconds cannot reach the voltages that leakage leaves at the pads after a long
* sleep, so the bench holds both pads at them from 1.6 to 1.9 us and lets go before the wake. The transient
* starts from the operating point with en low, which is that state, and two 1 F memories behind ideal buffers
* keep its pad voltages for the hold (a time constant of 1000 s).
ecopy_in copy_in 0 rf_in 0 1
rmemory_in copy_in memory_in 1k
cmemory_in memory_in 0 1
ecopy_out copy_out 0 rf_out 0 1
rmemory_out copy_out memory_out 1k
cmemory_out memory_out 0 1
ehold_in hold_in 0 memory_in 0 1
ehold_out hold_out 0 memory_out 0 1
vhold_gate hold_gate 0 pwl(0 0 1600n 0 1601n 1 1900n 1 1901n 0)
shold_in rf_in hold_in hold_gate 0 holdswitch
shold_out rf_out hold_out hold_gate 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=10 roff=1e13

.control
set wr_singlescale
set wr_vecnames
save v(memory_in) v(memory_out) v(tone) v(port_out) v(cal_done) v(en)
* largest step 0.5 ns, the default; the pacer holds the steps near 20 ps in the tone window
tran 0.5n 2450n
let sleep_rf_in_mv = v(memory_in)[0] * 1e3
let sleep_rf_out_mv = v(memory_out)[0] * 1e3
print sleep_rf_in_mv sleep_rf_out_mv
wrdata wake.txt v(tone) v(port_out) v(cal_done) v(en)
.endc
.end
