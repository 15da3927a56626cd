* cal_comparator offset and decision time
.include ../ip/cal_comparator.spice

.param vcm=0.6
.param signal=-36m
.param first=2m
.param second=-0.1m
.param third=0.1m

* supplies
vdda vdda 0 {vdd}
vdriver driver 0 {vdd}

* clock and enable through kit buffers, as cal_sar drives them
vclock clock_source 0 pulse(0 {vdd} 300n 1n 1n 49n 200n)
xclock clock_source 0 0 driver driver clk sky130_fd_sc_hd__buf_2
venable enable_source 0 pwl(0 0 50n 0 51n {vdd})
xenable enable_source 0 0 driver driver en sky130_fd_sc_hd__buf_2
vsample sample_source 0 pulse({vdd} 0 250n 1n 1n 99n 200n)
xsample sample_source 0 0 driver driver sample sky130_fd_sc_hd__buf_2

* replica source and reference
* Both step by the replica's signal 25 ns before clk rises, and live moves by
* each cycle's input on top of it.
vlive live_source 0 pwl(0 {vcm} 275n {vcm} 277n {vcm+signal+first} 350n {vcm+signal+first} 352n {vcm}
+ 475n {vcm} 477n {vcm+signal+second} 550n {vcm+signal+second} 552n {vcm}
+ 675n {vcm} 677n {vcm+signal+third} 750n {vcm+signal+third} 752n {vcm})
rlive live_source live 200
vreference reference_source 0 pwl(0 0 275n 0 277n {signal} 350n {signal} 352n 0
+ 475n 0 477n {signal} 550n {signal} 552n 0 675n 0 677n {signal} 750n {signal} 752n 0)
rreference reference_source reference 225

* sampling switch and hold capacitor of cal_replica
xsample_inv_p sample_n sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_inv_n sample_n sample 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_n live sample held 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsample_p live sample_n held vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsample_dummy held sample_n held 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhold_0 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
xhold_1 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
xhold_2 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
xhold_3 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

xdut vdda 0 clk en held live out cal_comparator

* cmp_out inputs of cal_sar
xload_0 out 0 0 driver driver load_0 sky130_fd_sc_hd__clkinv_1
xload_1 out 0 0 0 0 0 driver driver load_1 sky130_fd_sc_hd__nor4_1
xload_2 out 0 0 driver driver load_2 sky130_fd_sc_hd__clkinv_1
xload_3 out 0 0 driver driver load_3 sky130_fd_sc_hd__clkinv_1

.control
save v(clk) v(out) v(live) v(held) v(vdda)

* pedestal of the sampling switch in each cycle, with no input
alterparam first=0
alterparam second=0
alterparam third=0
reset
tran 0.1n 710n
let half = v(vdda)[0] / 2
set half = "$&half"
meas tran edge_first when v(clk)=$half rise=1
meas tran edge_second when v(clk)=$half rise=2
meas tran edge_third when v(clk)=$half rise=3
let before_first = edge_first - 1n
let before_second = edge_second - 1n
let before_third = edge_third - 1n
meas tran live_first find v(live) at=before_first
meas tran held_first find v(held) at=before_first
meas tran live_second find v(live) at=before_second
meas tran held_second find v(held) at=before_second
meas tran live_third find v(live) at=before_third
meas tran held_third find v(held) at=before_third
let pedestal_first = live_first - held_first
let pedestal_second = live_second - held_second
let pedestal_third = live_third - held_third
set pedestal_first = "$&pedestal_first"
set pedestal_second = "$&pedestal_second"
set pedestal_third = "$&pedestal_third"
print pedestal_first pedestal_second pedestal_third
destroy all

* decisions at 0.1 mV both ways, after 2 mV
let command = 2m - $pedestal_first
alterparam first = $&command
let command = -0.1m - $pedestal_second
alterparam second = $&command
let command = 0.1m - $pedestal_third
alterparam third = $&command
reset
tran 0.1n 760n
meas tran clock_second when v(clk)=$half rise=2
meas tran clock_third when v(clk)=$half rise=3
let before_second = clock_second - 1n
let before_third = clock_third - 1n
meas tran live_second find v(live) at=before_second
meas tran held_second find v(held) at=before_second
meas tran live_third find v(live) at=before_third
meas tran held_third find v(held) at=before_third
meas tran out_first find v(out) at=348n
meas tran out_second find v(out) at=548n
meas tran out_third find v(out) at=748n

* Time to the decision from the time out spends on its new level within 48 ns,
* so that a sample which decides wrong reads 48 ns instead of failing a measure.
let above = v(out) gt $half
let below = v(out) lt $half
let end_second = clock_second + 48n
let end_third = clock_third + 48n
meas tran high_second integ above from=clock_second to=end_second
meas tran low_third integ below from=clock_third to=end_third
let input_second_mv = 1e3 * (live_second - held_second)
let input_third_mv = 1e3 * (live_third - held_third)
let rise_ns = 48 - 1e9 * high_second
let fall_ns = 48 - 1e9 * low_third
let wrong = (out_first gt $half) + (out_second lt $half) + (out_third gt $half)
let decide_ns = (rise_ns gt fall_ns) * rise_ns + (rise_ns le fall_ns) * fall_ns + 1000 * wrong
print input_second_mv input_third_mv rise_ns fall_ns decide_ns
destroy all

* offset by bisection, each trial after 2 mV
set low = -1e-3
set high = 1e-3
repeat 12
  let trial = ($low + $high) / 2
  let command = trial - $pedestal_second
  alterparam second = $&command
  reset
  tran 0.1n 560n
  meas tran trial_out find v(out) at=548n
  if trial_out gt $half
    set low = "$&trial"
  else
    set high = "$&trial"
  end
  destroy all
end
let offset_mv = 1e3 * ($low + $high) / 2
if abs(offset_mv) lt 0.99
  print offset_mv
else
  echo no decision changed sign within 1 mV
end
.endc

.end
