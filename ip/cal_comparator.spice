* cal_comparator
.subckt cal_comparator vdda vss clk inp inn out

* clock chain
* Logic pfets use l=0.25, because an off pfet at l=0.15 leaks about 50 nA/um
* at ff, 1.98 V, 85 C.
xclk_inv1_p clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xclk_inv1_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xclk_inv2_p clk_delayed clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xclk_inv2_n clk_delayed clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xclk_inv3_p clk_delayed_n clk_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xclk_inv3_n clk_delayed_n clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xclk_inv4_p clk_latch clk_delayed_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xclk_inv4_n clk_latch clk_delayed_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xclk_inv5_p clk_latch_n clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four reset gates
xclk_inv5_n clk_latch_n clk_latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fires the tail within 0.2 ns

* track gate
* The input switches close only after the tail and both drains are back at vss,
* so the gate charge pushed up during a decision returns to the sampling
* capacitors before they reconnect, instead of being dumped onto held and live.
* The long devices below set that delay, about 1 ns after the drains are reset.
xfired1_p fired_n clk_latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow inverter, l sets the delay
xfired1_n fired_n clk_latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow inverter, l sets the delay
xfired2_p fired_delayed fired_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow inverter, l sets the delay
xfired2_n fired_delayed fired_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow inverter, l sets the delay
xfired3_p fired fired_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow inverter, l sets the delay
xfired3_n fired fired_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow inverter, l sets the delay
xnor_track_p1 track_stack clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xnor_track_p2 track fired track_stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xnor_track_n1 track clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the switches one gate after clk
xnor_track_n2 track fired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xnor_track_n1
xtrack_inv_p track_n track vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch pfets
xtrack_inv_n track_n track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch pfets

* input sampling
* The switches are lvt devices, because at 0.85 V on a 1.62 V supply the
* standard nfet and pfet of w=2 are each above 400 kohm at ss, -40 C.
xsample_p_n inp track sampled_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 500 ohm up to 0.6 V
xsample_p_p inp track_n sampled_p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with the nfet, 3.4 kohm at 0.85 V, ss, -40 C
xsample_n_n inn track sampled_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the inp side
xsample_n_p inn track_n sampled_n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the inp side
xcap_p sampled_p vss sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5 $ 2.8 pF, input 3.6 pF at tt with the pair off
xcap_n sampled_n vss sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5 $ matches the inp side

* preamplifier
* The pair is a pfet_01v8_lvt, because held and live sit between 0.35 and
* 0.85 V, where the nfet is off at ss, -40 C. Its drains rise from vss and
* carry about ten times the input difference by the time the latch engages,
* which divides the latch offset by the same factor.
xtail tail clk_latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 0.3 mA at tt, keeps the pair near weak inversion
xinput_p drain_p sampled_p tail vdda sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ 480 um2 for 0.5 mV pair sigma
xinput_n drain_n sampled_n tail vdda sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ matches xinput_p

* reset
* The tail is pulled to vss while clk is low. The pair is then off instead of
* slowly discharging the tail, which would pull a drifting current through the
* gates and the switches into held.
xreset_tail tail clk_latch_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail below 50 mV within 1 ns of clk falling
xreset_dp drain_p clk_latch_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain below 50 mV within 1.8 ns of clk falling
xreset_dn drain_n clk_latch_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xreset_dp

* latch
* Each latch node is an inverter driven by one preamplifier drain, with the
* cross-coupled pair added. The inverters start to switch only when the drains
* near 0.9 V, and the cross-coupled devices sit in series with them, so neither
* carries a current that the preamplifier has not yet steered. Low drains hold
* both latch nodes at vdda, which is also their reset.
xrelease_p latch_p drain_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets latch_p, long for matching
xrelease_n latch_n drain_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xrelease_p
xpull_p pull_p drain_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ largest offset after the pair, 1 mV per 10 mV
xpull_n pull_n drain_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpull_p
xcross_n_p latch_p latch_n pull_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with xpull_p, 0.2 mV per 10 mV
xcross_n_n latch_n latch_p pull_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcross_n_p
xcross_p_p latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off until a node falls, no offset seen
xcross_p_n latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcross_p_p

* latch outputs buffered
* Both latch nodes rest high, and with inp above inn latch_n falls and set rises.
xbuffer_p_p reset latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuffer_p_n reset latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbuffer_n_p set latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuffer_n_n set latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* sr latch
xnor_out_p1 out_stack reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, balanced edges
xnor_out_p2 out out_n out_stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, balanced edges
xnor_out_n1 out reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xnor_out_n2 out out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xnor_outn_p1 out_n_stack set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, balanced edges
xnor_outn_p2 out_n out out_n_stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, balanced edges
xnor_outn_n1 out_n set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xnor_outn_n2 out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

.ends cal_comparator
