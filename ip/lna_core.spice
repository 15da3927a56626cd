* lna_core
.subckt lna_core rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src

* capacitance at rf_in
* board pad 100 fF, the cs branch through c_cs, m_cg's source, m_src's drain and the wiring.
* Every 10 fF more costs about 0.07 dB of S11 at 2.5 GHz. layout/node_caps.py prints the
* extracted wiring at x, y, z and gcs.

* common-gate input
* lvt at l = 0.18: less c_gs at x than at 0.25 and less V_GS, so its bias source stays saturated at slow_hot.
* At 0.15 the larger gds let y's load pull the real part of the input down at 2.5 GHz.
xmcg y vb_cg rf_in vss sky130_fd_pr__nfet_01v8_lvt w=112 l=0.18 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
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
* 1.5 pF and 8.3 kohm, 12.5 ns
xcsk y gsk sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrb2 vb_sink gsk vss sky130_fd_pr__res_high_po w=1.41 l=35
* 32 to 24 fingers, near the 36 to 26 of the nfet_01v8 combiner that set alpha = gm_sink / gm_sf
xmsink rf_out gsk vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

.ends lna_core
