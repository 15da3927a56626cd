* lna_core
.subckt lna_core rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src

* common-gate input
* m_cg 40 fingers at gm/ID 13, about 44 ohm at 2.0 mA before calibration
xmcg y vb_cg rf_in vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
* r_cg 270 ohm as two 540 ohm units, so M_cg stays saturated at slow_hot up to 2.7 mA
xrcg1 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=8.25
xrcg2 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=8.25

* degenerated current sink
* M_src is 40 fingers of 1.6/0.5 over R_deg = 45 ohm, made of ten 450 ohm units, one per group of
* four fingers. Every mirror on vg_src with n of these fingers needs its own source resistor of
* 45 ohm x 40 / n (one unit per four fingers) to keep the mirror ratio.
* 45 ohm is the most that keeps M_src saturated at slow_hot and 2.7 mA with x at 0.6 V
xmsrc rf_in vg_src sdeg vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=40 ad=9.28 as=9.744 pd=75.6 ps=79.38
xrdeg1 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg2 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg3 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg4 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg5 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg6 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg7 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg8 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg9 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66
xrdeg10 sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=6.66

* cascoded common-source
* c_cs 10 pF with r_b1 1.4 kohm for 15 ns; the r_b1 noise at x falls with both C and R
xccs rf_in gcs sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xrb1 vb_cs gcs vss sky130_fd_pr__res_high_po w=1.41 l=4.84
* m_cs 60 fingers at gm/ID 10, gm 59 mS at 6.0 mA. It is held below the size that its 1/f noise
* asks for, because its gate and Miller charge are about 0.4 pF of the 0.95 pF at x.
xmcs d gcs vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266
xmcas z vb_cas d vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266
* r_cs 108 ohm as five units of the R_cg array, from the cancelling condition with m_sink at 36
xrcs1 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.25
xrcs2 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.25
xrcs3 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.25
xrcs4 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.25
xrcs5 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=8.25

* combiner at 3.6 mA
* c_sf 1 pF and r_b3 12.5 kohm: 12.5 ns
xcsf z gsf sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrb3 vb_sf gsf vss sky130_fd_pr__res_high_po w=1.41 l=53
xmsf vdda gsf rf_out vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=26 ad=15.08 as=16.24 pd=111.5 ps=120.1
* c_sk 1.5 pF with r_b2 8.3 kohm: 12.5 ns
xcsk y gsk sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrb2 vb_sink gsk vss sky130_fd_pr__res_high_po w=1.41 l=35
* m_sink 36 fingers: alpha = gm_sink / gm_sf near 1.08
xmsink rf_out gsk vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163

.ends lna_core
