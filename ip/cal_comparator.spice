* cal_comparator
.subckt cal_comparator vdda vss clk en inp inn out

* enable
* Logic pfets use l=0.25, because an off pfet at l=0.15 leaks about 50 nA/um
* at ff, 1.98 V, 85 C.
xen_inv_p en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock buffer
xclk_inv_p clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_inv_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk_buffer_p clk_buffered clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_buffer_n clk_buffered clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk_late_p clk_late_n clk_buffered vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_late_n clk_late_n clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase delays
* Each delay is an inverter, a poly resistor onto a MIM capacitor and a second
* inverter, 2.3 ns at tt, 1.6 ns at fast_hot and 3.8 ns at slow_cold, so that each
* phase edge follows the previous one by more than 1 ns at every corner.
xdelay1_drive_p delay1_drive clk_buffered vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay1_drive_n delay1_drive clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay1_r delay1_drive delay1_rc vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kohm
xdelay1_c delay1_rc vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 ff
xdelay1_out_p clk_delay1 delay1_rc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay1_out_n clk_delay1 delay1_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay2_drive_p delay2_drive clk_delay1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2_drive_n delay2_drive clk_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay2_r delay2_drive delay2_rc vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kohm
xdelay2_c delay2_rc vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 ff
xdelay2_out_p clk_delay2 delay2_rc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2_out_n clk_delay2 delay2_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay3_drive_p delay3_drive clk_delay2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay3_drive_n delay3_drive clk_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay3_r delay3_drive delay3_rc vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kohm
xdelay3_c delay3_rc vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 ff
xdelay3_out_p clk_delay3 delay3_rc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay3_out_n clk_delay3 delay3_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay4_drive_p delay4_drive clk_delay3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay4_drive_n delay4_drive clk_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay4_r delay4_drive delay4_rc vss sky130_fd_pr__res_high_po w=0.35 l=50.4 $ 50 kohm, lets both stages settle
xdelay4_c delay4_rc vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 170 ff
xdelay4_out_p clk_delay4 delay4_rc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay4_out_n clk_delay4 delay4_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage zeroing
xzero_second_p zero_second clk_delay1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzero_second_n zero_second clk_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* plate to inp
xplate_hold_p plate_hold clk_delay2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate_hold_n plate_hold clk_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* plate to inn, opened first when clk falls
xplate_live_nand_p1 plate_live_n clk_delay3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate_live_nand_p2 plate_live_n clk_buffered vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate_live_nand_n1 plate_live_n clk_delay3 plate_live_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate_live_nand_n2 plate_live_stack clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate_live_inv_p plate_live plate_live_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate_live_inv_n plate_live plate_live_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch clock, reset first when clk falls
xfire_nand_p1 fire_nand clk_delay4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire_nand_p2 fire_nand clk_buffered vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire_nand_n1 fire_nand clk_delay4 fire_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire_nand_n2 fire_stack clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire_inv_p fire fire_nand vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire_inv_n fire fire_nand vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfire_drive_p fire_n fire vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four reset gates
xfire_drive_n fire_n fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates

* input plates
* The inn plate sits on inp while the stages zero, so both capacitors store each
* stage's offset against the same node, and moves to inn after the stages stop
* zeroing. The inp plate reaches inp through a copy of the hold switch that is
* always on, so that a step of inp kicks both gates alike; with one side wired
* directly, the difference decayed at the zeroing loop's pace and stayed as an
* offset. The plate switches are lvt devices, because at 0.85 V on a 1.62 V supply
* standard devices are above 400 kohm at ss, -40 C.
xhold_n plate_n plate_hold inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plate settles within the zeroing time
xhold_p plate_n clk_delay2 inp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plate settles within the zeroing time
xtwin_n plate_p vdda inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xtwin_p plate_p vss inp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p
xlive_n plate_n plate_live inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plate follows inn well before the latch fires
xlive_p plate_n plate_live_n inn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plate follows inn well before the latch fires
xcap_p gate1_p plate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, several times the gate
xcap_n gate1_n plate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, several times the gate

* held side charge dummies
* The hold switch opens after the first stage has stopped zeroing, so the part
* of its channel charge that lands on inp is an offset. Half-size devices on
* inp, clocked the other way, take it back.
xdummy_n inp clk_delay2 inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xhold_n
xdummy_p inp plate_hold inp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xhold_p

* stage supplies
xsupply1 supply1 en_n vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ off in power-down, l for leakage
xsupply2 supply2 en_n vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ own switch, so the second stage's current does not move the first's supply

* first stage
* Each side is closed in unity gain while clk is low, so its offset and that
* of its load are held on its input capacitor. The sources sit on the supply
* with no tail, so the common mode settles at gm like the difference. With a
* resistive tail it settled through the loads, about 20 ns, and the gates
* pulled held after each step of the replica.
xinput1_p drain1_n gate1_p supply1 supply1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gain about 10 into 25 kohm
xinput1_n drain1_p gate1_n supply1 supply1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches xinput1_p
xload1_p drain1_n vss vss sky130_fd_pr__res_high_po w=0.69 l=53 $ 25 kohm, drains near 1.15 V at tt
xload1_n drain1_p vss vss sky130_fd_pr__res_high_po w=0.69 l=53 $ 25 kohm, drains near 1.15 V at tt

* The zeroing switches are lvt transmission gates, because the drains sit from
* 0.88 V (ss, -40 C, 1.62 V) to 1.53 V (ff, 85 C, 1.98 V), where a standard pfet
* alone was near cut-off at the low end and the loop had not settled in 150 ns.
* Each pfet sits in its own n-well tied to its gate node. With the well on
* supply1 the body effect left the loop unsettled at ss, -40 C when clk rose,
* and the current it still drew through held stepped held as it stopped.
xzero1_p_p gate1_p clk_buffered drain1_n gate1_p sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ zeroing loop settles within 25 ns of a replica step
xzero1_p_n gate1_p clk_n drain1_n vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ zeroing loop settles within 25 ns of a replica step
xzero1_n_p gate1_n clk_buffered drain1_p gate1_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xzero1_p_p
xzero1_n_n gate1_n clk_n drain1_p vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches xzero1_p_n

* The switches' channel charge lands on both gates alike and, through the
* capacitors, on inp, which floats. Half-size dummies, clocked the other way
* and a gate later than the switches, take most of it back. The pfet dummies
* share the wells of their switches.
xdummy1_p_p gate1_p clk_late_n gate1_p gate1_p sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xzero1_p_p
xdummy1_p_n gate1_p clk_buffered gate1_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half of xzero1_p_n
xdummy1_n_p gate1_n clk_late_n gate1_n gate1_n sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xzero1_n_p
xdummy1_n_n gate1_n clk_buffered gate1_n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half of xzero1_n_n

* second stage
* It stops zeroing after the first stage, so it also stores what the first
* stage's switches leave at its input. Its resistive tail rejects the first
* stage's common mode, which follows supply1 with the first stage's gain.
xcap2_p gate2_p drain1_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcap2_n gate2_n drain1_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xtail2 supply2 tail2 vss sky130_fd_pr__res_high_po w=0.69 l=32.5 $ 15.5 kohm, about 45 uA at tt
xinput2_p drain2_n gate2_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gain about 5 into 24 kohm, after the input capacitors
xinput2_n drain2_p gate2_n tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches xinput2_p
xload2_p drain2_n vss vss sky130_fd_pr__res_high_po w=1.41 l=106 $ 24 kohm at four times the area of a 0.69 um strip, for matching; drains near 0.55 V at tt
xload2_n drain2_p vss vss sky130_fd_pr__res_high_po w=1.41 l=106 $ 24 kohm at four times the area of a 0.69 um strip, for matching; drains near 0.55 V at tt
xzero2_p gate2_p zero_second drain2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least charge
xzero2_n gate2_n zero_second drain2_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least charge

* strongarm latch
* The input pair is a pfet, because the second stage's drains sit near 0.55 V.
* All four nodes are reset to vss, and with inp above inn latch_p rises.
xlatch_tail latch_tail fire_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l for leakage in power-down
xsense_p sense_p drain2_n latch_tail vdda sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 16 um2, its offset divided by the gain ahead of it, 27 at fast_hot
xsense_n sense_n drain2_p latch_tail vdda sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsense_p
xcross_p_p latch_p latch_n sense_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_p_n latch_n latch_p sense_n vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_n_p latch_p latch_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_n_n latch_n latch_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_sense_p sense_p fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_sense_n sense_n fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_latch_p latch_p fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_latch_n latch_n fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sr latch
xnor_out_p1 out_stack latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_out_p2 out out_n out_stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_out_n1 out latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_out_n2 out out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_outn_p1 out_n_stack latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_outn_p2 out_n out out_n_stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_outn_n1 out_n latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_outn_n2 out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cal_comparator
