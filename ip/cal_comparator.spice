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
xclk_inv4_p clk_latch clk_delayed_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives tail and four precharge gates
xclk_inv4_n clk_latch clk_delayed_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and four precharge gates

* input sampling
* The inputs are held on equal capacitors from the clk edge, and the latch fires
* three inverter delays later. Kickback then lands as common mode on these
* capacitors instead of on held (capacitive) and live (resistive) unequally.
xsample_p_n inp clk_n sampled_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracks 3 pF in 25 ns at 0.6 V
xsample_p_p inp clk_delayed sampled_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as nfet, cancels part of its injection
xsample_n_n inn clk_n sampled_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the inp side
xsample_n_p inn clk_delayed sampled_n vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the inp side
xcap_p sampled_p vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF, kickback 10 mV common mode, kT/C 37 uV
xcap_n sampled_n vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ matches the inp side

* strongarm
* The input pair is nfet, because the kit's nfet mismatch per area is 0.57 of
* the pfet's, so 80 um2 meets the offset with about a third of the gate charge.
xtail tail clk_latch vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ few mV drop, input pair keeps its vgs at 0.6 V common mode
xinput_p drain_p sampled_p tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 80 um2 for under 0.6 mV pair sigma, wide for current at a 0.6 V gate
xinput_n drain_n sampled_n tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ matches xinput_p
xcross_n_p latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.3 for matching, offset divided by input gain
xcross_n_n latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcross_n_p
xcross_p_p latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration within 1 ns once split
xcross_p_n latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcross_p_p
xprecharge_dp drain_p clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in well under a clock half
xprecharge_dn drain_n clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in well under a clock half
xprecharge_lp latch_p clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in well under a clock half
xprecharge_ln latch_n clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in well under a clock half

* latch outputs buffered
* The sr latch state would otherwise load latch_p and latch_n unequally and
* show up as about 0.5 mV of hysteresis.
xbuffer_p_p set latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuffer_p_n set latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbuffer_n_p reset latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuffer_n_n reset latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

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
