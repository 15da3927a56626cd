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

* clock and logic inputs through kit buffers from their own driver supply; the clock runs through the sleep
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

* en low in the starting long-sleep state, high for the calibration, sleep from 1.55 us
venable enable_source 0 pwl(0 0 10n 0 11n {vdd} 1550n {vdd} 1551n 0)
xenable enable_source 0 0 driver driver en sky130_fd_sc_hd__buf_2

* board
rsource port_in 0 50
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f

xdut rf_in rf_out vdda vccd 0 clk rst_n en cal_start gain_low cal_done code0 code1 code2 code3 code4 tabard_lna

cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
rload port_out 0 50

* time-step pacer for the sleep current, not connected to the amplifier
* The logic draws its sleep current in pulses of about 0.2 ns at the clock edges, and at reltol 1e-4 the steps
* across them read it up to 10 % high. A 1 V, 3 GHz sine on an ideal capacitor, gated to 1.5 ns from each clock
* edge of the measurement window, holds the steps near 15 ps there only (note on the run time of the power-down
* bench).
vpace_window pace_window 0 pulse(0 1 2020.3n 10p 10p 1.5n 25n)
bpace pace 0 v = v(pace_window) * sin(2 * pi * 3e9 * time)
cpace pace 0 1p

* long-sleep state of the ports
* After the calibration the 100 pF blocks would hold the pads up for about 100 us and hide the lasting current.
* The transient starts from the operating point with en low, which is the state a long sleep leaves, and two
* 1 F memories behind ideal buffers keep its pad voltages (a time constant of 1000 s). The bench holds both
* pads at them from 1.6 to 1.95 us and lets go before the current is measured.
ecopy_in copy_in 0 rf_in 0 1
rmemory_in copy_in memory_in 1k
cmemory_in memory_in 0 1
ecopy_out copy_out 0 rf_out 0 1
rmemory_out copy_out memory_out 1k
cmemory_out memory_out 0 1
ehold_in hold_in 0 memory_in 0 1
ehold_out hold_out 0 memory_out 0 1
vhold_gate hold_gate 0 pwl(0 0 1600n 0 1601n 1 1950n 1 1951n 0)
shold_in rf_in hold_in hold_gate 0 holdswitch
shold_out rf_out hold_out hold_gate 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=10 roff=1e13

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vccd) v(en) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(memory_in) v(memory_out)
* The search needs a tight tolerance on the gate-level logic: at the default the solver steps over the latch's
* regeneration and the comparator decides against a 2.6 mV input at tt. At 1e-4, with steps of up to 5 ns, it
* decides as at 1e-5 in half the time.
option reltol=1e-4
tran 0.5n 2520n 0 5n

* both supplies over whole clock cycles, in two halves to show that the current has stopped drifting
meas tran analog_first avg i(vdda) from=2020n to=2270n
meas tran logic_first avg i(vccd) from=2020n to=2270n
meas tran analog_second avg i(vdda) from=2270n to=2520n
meas tran logic_second avg i(vccd) from=2270n to=2520n
let current_ua = -1e6 * (analog_first + logic_first + analog_second + logic_second) / 2
let analog_ua = -1e6 * (analog_first + analog_second) / 2
let logic_ua = -1e6 * (logic_first + logic_second) / 2
let drift_ua = 1e6 * abs(analog_second + logic_second - analog_first - logic_first)
print current_ua analog_ua logic_ua drift_ua

let sleep_rf_in_mv = v(memory_in)[0] * 1e3
let sleep_rf_out_mv = v(memory_out)[0] * 1e3
print sleep_rf_in_mv sleep_rf_out_mv
wrdata powerdown.txt v(en) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
