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
* The replica is a whole copy of m_cg at a quarter of its current, and its load is kept small. At that
* density the replica's resistance follows the code of least S11 across the corners more closely than
* a quarter-size copy does, and a small load leaves its r_o term out of the reading.
* The search balances near r_rep = 0.9 R_ref, because the hold capacitor couples about 0.9 of the
* reference step onto held.
xref_a vdda reference vss sky130_fd_pr__res_high_po w=5.73 l=8.7 $ four strips, 141 ohm
xref_b vdda reference vss sky130_fd_pr__res_high_po w=5.73 l=8.7
xref_c vdda reference vss sky130_fd_pr__res_high_po w=5.73 l=8.7
xref_d vdda reference vss sky130_fd_pr__res_high_po w=5.73 l=8.7
xload reference drain vss sky130_fd_pr__res_high_po w=5.73 l=1 $ 131 ohm
xreplica drain vb_cg live vss sky130_fd_pr__nfet_01v8_lvt w=112 l=0.18 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7 $ m_cg's 28 fingers

* sinks
xsink_base live sink_gate base_source vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=8 ad=1.856 as=2.32 pd=15.12 ps=18.9 $ 8 M_src fingers, (1 - d) I_r
xrbase1 base_source vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9 $ two R_deg strips, 630 ohm
xrbase2 base_source vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9 $ two R_deg strips, 630 ohm
xsink_step step_drain sink_gate step_source vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34 $ 4 M_src fingers, 2 d I_r
xrstep step_source vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9 $ one R_deg strip, 1.26 kohm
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
