* lna_core
.subckt lna_core rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src

* common-gate input
* m_cg 40 fingers at gm/ID 13, about 46 ohm at 2.0 mA before calibration (design/cancel.py)
xmcg y vb_cg rf_in vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
* r_cg 300 ohm as two 600 ohm units, the most that keeps M_cg 0.3 V of V_DS at slow_hot
xrcg1 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrcg2 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.3
* m_src fixed by the calibration mirrors, 40 fingers of 1.6/0.5 at 50 uA each
xmsrc rf_in vg_src vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=40 ad=9.28 as=9.744 pd=75.6 ps=79.38

* cascoded common-source
* c_cs 6 pF with r_b1 2.1 kohm for 12.5 ns, because r_b1 noise falls as 1/(C tau) in the low band
xccs rf_in gcs sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
xrb1 vb_cs gcs vss sky130_fd_pr__res_high_po w=1.41 l=7.8
* m_cs 60 fingers at gm/ID 11, gm 54 mS at 5.0 mA for the CS noise term
xmcs d gcs vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266
* m_cas same as m_cs, so its Miller term at x stays near 2 C_gd
xmcas z vb_cas d vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=34.8 as=35.96 pd=257.4 ps=266
* r_cs 120 ohm as five units of the R_cg array, from the cancelling condition rounded up
xrcs1 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrcs2 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrcs3 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrcs4 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrcs5 vdda z vss sky130_fd_pr__res_high_po w=5.73 l=9.3

* combiner
* c_sf 1 pF and r_b3 12.5 kohm: 12.5 ns, and r_b3 is 100 times R_cs
xcsf z gsf sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrb3 vb_sf gsf vss sky130_fd_pr__res_high_po w=1.41 l=53.1
* m_sf 32 fingers at gm/ID 8.6, follower gain 0.6 into 50 ohm
xmsf vdda gsf rf_out vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
* c_sk 1.5 pF is ten times the m_sink gate, r_b2 8.3 kohm gives 12.5 ns
xcsk y gsk sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xrb2 vb_sink gsk vss sky130_fd_pr__res_high_po w=1.41 l=35
* m_sink 30 fingers: best gain against noise for the y pole, alpha near 0.9
xmsink rf_out gsk vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3

* estimated wire loads
cw_x rf_in vss 30f
cw_y y vss 20f
cw_z z vss 20f
cw_out rf_out vss 30f
cw_gcs gcs vss 10f
cw_gsf gsf vss 10f
cw_gsk gsk vss 10f

.ends lna_core
