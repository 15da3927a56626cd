* lna_bias
.subckt lna_bias vdda vss en vb_cg vb_cas vb_cs vb_sf vb_sink vbp

* enable inverter
* minimum devices, the load is five clamp gates and two start-up gates
xinvp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm core
* the pfet unit is one 2/2 finger at 2.25 uA (V_SG 1.24 V), shared with the dac
* m_pa 24 units, 54 uA: the diode side carries twice the current to speed up vbp
xmpa vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
* m_pb 12 units, 27 uA into m_n1
xmpb vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* l = 1 keeps the pair near square law, gm/ID 14 at 27 uA
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 8 times m_n1 at twice its current, a density ratio of 4
xmn2 vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* r_s 1.25 kohm sets 54 uA; wide, so the contact head stays under a tenth
xrs rs vss vss sky130_fd_pr__res_high_po w=2.85 l=9.7

* start-up
* s is precharged while en is low and is then held up by a 0.4 uA pull-up.
* Once vbp conducts, the sense mirror pulls s low, and the kick path turns off.
xpull s en_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre s en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one pfet unit, 2.25 uA of static current
xsensep sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensen sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gain of about 8 over the diode, so s falls within a few ns of conduction
xsense s sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* couples s up with a fast supply ramp, about 20 fF
xcs vdda s sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* enable switch on top, so the kick gate is not pulled down when en rises
xkicken vbp en kick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls vbp from vdda to conduction in about 5 ns
xkick kick s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-gate bias
* 45 units, 100 uA for two fingers of m_cg at 50 uA each
xpcg vb_cg vbp vdda vdda sky130_fd_pr__pfet_01v8 w=18.2 l=0.5 nf=8 ad=2.639 as=3.299 pd=20.52 ps=25.65
* two fingers of m_cg, to slew the vb_cg load in 30 ns
xrepcg vb_cg vb_cg xlevel vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 7.9 kohm puts the replica source, and so node x, at 0.76 V at tt (0.65 V at slow_hot, 0.91 V at fast_hot)
xrx xlevel vss vss sky130_fd_pr__res_high_po w=2.85 l=68

* common-source and cascode bias
* 88 units, 200 uA for two fingers of m_cs, 6.4 mA over 64 at tt
* Two fingers rather than one, so the branch charges the decoupling and c_cs within the wake.
xpcs vb_cas vbp vdda vdda sky130_fd_pr__pfet_01v8 w=36.96 l=0.5 nf=8 ad=5.359 as=6.699 pd=39.28 ps=49.1
* 1.95 kohm lifts vb_cas so that m_cs sits 0.2 V above its V_dsat
xrk vb_cas vb_cs vss sky130_fd_pr__res_high_po w=1.41 l=7.9
* the replica is the cascoded pair, so its m_cs has the core's V_DS at every corner
xrepcas vb_cs vb_cas csdrain vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrepcs csdrain vb_cs vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* follower bias
* 63 units, 141 uA for one finger of m_sf at 3.6 mA over 26
xpsf vb_sf vbp vdda vdda sky130_fd_pr__pfet_01v8 w=27.3 l=0.5 nf=6 ad=3.959 as=5.278 pd=29.04 ps=38.72
xrepsf vb_sf vb_sf outlevel vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.6 kohm puts the replica source, and so rf_out, at 0.5 V
xro outlevel vss vss sky130_fd_pr__res_high_po w=1.41 l=14.2

* sink bias
* 44 units, 100 uA for one finger of m_sink at 3.6 mA over 36
xpsink vb_sink vbp vdda vdda sky130_fd_pr__pfet_01v8 w=18.13 l=0.5 nf=4 ad=2.629 as=3.944 pd=19.29 ps=28.94
* 3.5 kohm drops the replica drain to 0.5 V, the V_DS of m_sink at rf_out
xrdsink vb_sink sinkdrain vss sky130_fd_pr__res_high_po w=1.41 l=13.4
xrepsink sinkdrain vb_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling
* 1.25 pF on the follower and cg biases
* vb_cas has 4 pF and vb_cs 2 pF, because cascode gate noise reaches z through the
* drain capacitance of m_cs and would add about 0.1 to F at 0.3 GHz with 0.5 pF.
xccg vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccas vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xccs vb_cs vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcsf vb_sf vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsink vb_sink vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* power-down clamps
* minimum width, each holds only leakage
xoffp vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbn en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcg vb_cg en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcas vb_cas en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcs vb_cs en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsf vb_sf en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsink vb_sink en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_bias
