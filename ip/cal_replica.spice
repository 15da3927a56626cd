* cal_replica
.subckt cal_replica vdda vss rep_en sample step vb_cg vg_src live held

* control inverters
* Logic pfets use l=0.25, because an off pfet at l=0.15 leaks about 50 nA/um
* at ff, 1.98 V, 85 C.
xinv_en_p rep_en_n rep_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_en_n rep_en_n rep_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xinv_step_p step_n step vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_step_n step_n step vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xinv_sample_p sample_n sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the dummy within the sample edge
xinv_sample_n sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dummy within the sample edge

* sink gate switch
* The sinks are switched at the gate, so the base sink drain sits on live at the
* same vds as M_src on x and no switch drop enters the mirror ratio.
xgate_n vg_src rep_en sink_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries gate charge only
xgate_p vg_src rep_en_n sink_gate vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries gate charge only
xgate_off sink_gate rep_en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds both sinks off when disabled

* replica and r_ref
* R_ref is the top of the replica load, so the step current that moves live
* also moves reference, with no mirror between them. Held follows reference
* through the hold capacitor, so vdda must stay quiet from sample to compare.
* R_ref is two 478 ohm strips, 239 ohm, with 781 ohm in all above the replica. Its value sets
* where the search balances, and it is chosen from the held-code sweep of S11 at the four corners.
* A higher code lowers the input resistance only slowly at fast_hot, because m_cg loses output
* resistance as y falls, so S11 at 2.5 GHz gets worse above the balance there.
* The load is smaller than 4 R_cg to keep the replica saturated at slow_hot up to code 31 in phase B.
xref_a vdda reference vss sky130_fd_pr__res_high_po w=5.73 l=7.15 $ widest strip, head below a third of the total
xref_b vdda reference vss sky130_fd_pr__res_high_po w=5.73 l=7.15 $ pair halves the mismatch
xload reference drain vss sky130_fd_pr__res_high_po w=2.85 l=3.5 $ brings the load to 781 ohm
xreplica drain vb_cg live vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.25 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ quarter of m_cg, 7 of 28 fingers

* sinks
xsink_base live sink_gate base_source vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=8 ad=1.856 as=2.32 pd=15.12 ps=18.9 $ 8 M_src fingers, (1 - d) I_r
xrbase1 base_source vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3 $ two R_deg strips, 700 ohm
xrbase2 base_source vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3 $ two R_deg strips, 700 ohm
xsink_step step_drain sink_gate step_source vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34 $ 4 M_src fingers, 2 d I_r
xrstep step_source vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3 $ one R_deg strip, 1.39 kohm
xstep_switch live step step_drain vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ under 30 mV drop at 270 uA, slow_hot

* sampling switch
xsample_n live sample held vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ tau 5 ns on 19 pF, settles a 40 mV jump in phase A
xsample_p live sample_n held vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ opposite charge to the nfet
xsample_dummy held sample_n held vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with the pfet, takes back most of the nfet channel charge

* hold capacitor
xhold_0 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 x 4 pF, 16 pF against the comparator's 1 pF input capacitors
xhold_1 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 x 4 pF
xhold_2 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 x 4 pF
xhold_3 held reference sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 x 4 pF

.ends cal_replica
