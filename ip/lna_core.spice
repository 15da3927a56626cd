* lna_core
.subckt lna_core rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src

* capacitance at rf_in, budget at 2.5 GHz (tt / fast_hot, calibrated)
* board pad 100 fF, cs branch through c_cs 400 fF, bottom plate of c_cs 70 fF,
* m_sink gate reflected from y 60 / 110 fF, m_cg, m_src and the rest of y 200 fF, other wiring 40 fF.
* About 0.87 / 0.92 pF in all when drawn. Every 10 fF more costs about 0.07 dB of S11.

* common-gate input
* lvt at l = 0.25: V_GS low enough for x at 0.75 V, and gds low enough that little of y's load reaches x
xmcg y vb_cg rf_in vss sky130_fd_pr__nfet_01v8_lvt w=112 l=0.25 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
* r_cg 294 ohm, two strips of the r_cs unit type
xrcg1 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.1
xrcg2 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.1

* degenerated current sink
* R_deg is 139 ohm in ten 1.39 kohm strips, one per four fingers of m_src. Every mirror on vg_src
* with n of these fingers carries 139 ohm x 40 / n to keep the ratio. The degeneration takes
* F - 1 of m_src from 0.45 to about 0.2, and leaves about 80 mV of saturation margin at slow_hot.
xmsrc rf_in vg_src sdeg vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=40 ad=9.28 as=9.744 pd=75.6 ps=79.38
xrdeg1 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg2 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg3 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg4 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg5 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg6 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg7 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg8 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg9 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3
xrdeg10 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=23.3

* cascoded common-source
* 7 pF, whose bottom plate adds about 1% of it at gcs
xccs rf_in gcs sky130_fd_pr__cap_mim_m3_1 w=59 l=59
* r_b1 c_cs sets the tail of the wake at slow_cold, so r_b1 stays at 1.9 kohm although a larger
* value would take about 0.05 dB off the noise figure
xrb1 vb_cs gcs vss sky130_fd_pr__res_high_po w=1.41 l=7.2
* 64 fingers at 6.4 mA, gm 63 mS at tt. The gate and Miller charge are half the capacitance at x,
* so m_cs grows no further.
xmcs d gcs vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
xmcas z vb_cas d vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
* r_cs 105 ohm in five strips, from the cancelling condition and the gain at slow_cold
xrcs1 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.0
xrcs2 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.0
xrcs3 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.0
xrcs4 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.0
xrcs5 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.0

* combiner at 3.6 mA
* 1 pF and 12.5 kohm, 12.5 ns
xcsf z gsf sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrb3 vb_sf gsf vss sky130_fd_pr__res_high_po w=1.41 l=53
xmsf vdda gsf rf_out vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=26 ad=15.08 as=16.24 pd=111.5 ps=120.1
* 1.5 pF and 8.3 kohm, 12.5 ns
xcsk y gsk sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrb2 vb_sink gsk vss sky130_fd_pr__res_high_po w=1.41 l=35
* alpha = gm_sink / gm_sf near 1.08
xmsink rf_out gsk vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163

.ends lna_core
