* lna_core
.subckt lna_core rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src vb_cgh vb_sink2

* capacitance at rf_in
* board pad 100 fF, the cs branch through c_cs, m_cg's source, m_src's drain and the wiring.
* Every 10 fF more costs about 0.07 dB of S11 at 2.5 GHz. layout/node_caps.py prints the
* extracted wiring at x, y, z and gcs.

* common-gate input
* lvt at l = 0.18: less c_gs at x than at 0.25 and less V_GS, so its bias source stays saturated at slow_hot.
* At 0.15 the larger gds let y's load pull the real part of the input down at 2.5 GHz.
* Two halves of 14 fingers on their own gate biases. In low gain vb_cgh is held at vss, so xmcg carries
* all of I_cg at twice the density, with about 1.4 times the V_ov and two thirds of the gm.
xmcg y vb_cg rf_in vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.18 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xmcgh y vb_cgh rf_in vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.18 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* r_cg 294 ohm, two strips of the r_cs unit type
xrcg1 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.1
xrcg2 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.1

* degenerated current sink
* R_deg is 126 ohm in ten 1.26 kohm strips, one per four fingers of m_src. Every mirror on vg_src
* with n of these fingers carries 126 ohm x 40 / n to keep the ratio. The degeneration takes
* F - 1 of m_src from 0.45 to about 0.25. Its drop is held to what leaves m_src and the vb_cg
* source saturated at 1.62 V with low passives.
xmsrc rf_in vg_src sdeg vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=40 ad=9.28 as=9.744 pd=75.6 ps=79.38
xrdeg1 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg2 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg3 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg4 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg5 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg6 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg7 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg8 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg9 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdeg10 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9

* cascoded common-source
* 4 pF, whose bottom plate adds about 1% of it at gcs. Against 7 pF, its series capacitance and
* bottom plate put about 60 fF less at x for 0.1 dB of the cs path's gain.
xccs rf_in gcs sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
* r_b1 c_cs sets the tail of the wake at slow_cold, so r_b1 is held to 3.1 kohm, 13 ns with c_cs
xrb1 vb_cs gcs vss sky130_fd_pr__res_high_po w=1.41 l=12.6
* lvt, 64 fingers at 7.8 mA at tt. Against nfet_01v8 it gives more gm for less gate capacitance and no
* flicker excess at 0.3 GHz. The gate and Miller charge are half the capacitance at x, so m_cs grows no further.
xmcs d gcs vss vss sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
xmcas z vb_cas d vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
* r_cs 86 ohm in five strips, from the cancelling condition at the gm of the lvt m_cs
xrcs1 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=6.35
xrcs2 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=6.35
xrcs3 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=6.35
xrcs4 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=6.35
xrcs5 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=6.35

* combiner at 3.2 mA, lvt
* 1 pF and 12.5 kohm, 12.5 ns
xcsf z gsf sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrb3 vb_sf gsf vss sky130_fd_pr__res_high_po w=1.41 l=53
xmsf vdda gsf rf_out vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
* m_sink in two parts, 8 and 24 fingers, each with its share of the 1.5 pF coupling and 12 ns.
* The bias resistors are 0.69 um strips, short enough to stand beside their capacitors, because every fF of
* wiring on gsk costs about 0.006 dB of S21.
* In low gain vb_sink2 is held at vss and the 8 fingers carry the whole combiner current, so gm_sink
* falls to about a third while the current that sets rf_out's swing stays.
xcsk y gsk sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xrb2 vb_sink gsk vss sky130_fd_pr__res_high_po w=0.69 l=68
xcsk2 y gsk2 sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7
xrb2b vb_sink2 gsk2 vss sky130_fd_pr__res_high_po w=0.69 l=22.4
* 32 to 24 fingers in all, near the 36 to 26 of the nfet_01v8 combiner that set alpha = gm_sink / gm_sf
xmsink rf_out gsk vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmsink2 rf_out gsk2 vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54

.ends lna_core
