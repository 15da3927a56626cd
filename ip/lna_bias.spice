* lna_bias
.subckt lna_bias vdda vss en low_gain vb_cg vb_cas vb_cs vb_sf vb_sink vbp vb_cgh vb_sink2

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

* weak-inversion leg for the cg and follower sources
* vb_cg sits about 0.17 V under vdda at slow_hot, far less than the V_SD of a vbp unit, so these two
* sources have their own gate at about 0.5 uA/um at l = 0.5, where V_dsat is near 0.11 V. At that length
* they pass their ratio to xpq within a few percent at the V_SD of slow_hot. The leg starts from vbp,
* which the kick brings up within a few ns, because vbn settles too slowly at slow_cold.
xpu vbd vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xnd vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmq vbq vbd vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpq vbq vbq vdda vdda sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=12 ad=15.66 as=18.27 pd=111.48 ps=130.06
* 5 kohm with 0.2 pF and the source gates keeps the flicker noise of xmq and xpq off vb_cg
xrq vbq vbf vss sky130_fd_pr__res_high_po w=1.41 l=21
xcq vdda vbf sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-gate bias
* 100 uA for two fingers of m_cg
xpcg vb_cg vbf vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* two fingers of m_cg, to slew the vb_cg load in 30 ns
* The second finger's gate is vb_cgh, so in low gain the first carries all 100 uA, vb_cg rises by the
* extra V_GS of m_cg's on half, and x keeps its level.
xrepcg vb_cg vb_cg xlevel vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepcgh vb_cg vb_cgh xlevel vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6.9 kohm sets the replica source. Node x sits about 110 mV lower, at 0.62 V at tt (0.64 V at
* slow_hot, 0.45 V at slow_cold, 0.79 V at fast_hot), where m_src and the vb_cg source share the headroom.
xrx xlevel vss vss sky130_fd_pr__res_high_po w=2.85 l=59

* common-source and cascode bias
* 243 uA for two fingers of m_cs, 7.8 mA over 64 at tt
* Two fingers rather than one, so the branch charges the decoupling and c_cs within the wake.
xpcs vb_cas vbp vdda vdda sky130_fd_pr__pfet_01v8 w=45.0 l=0.5 nf=8 ad=5.359 as=6.699 pd=39.28 ps=49.1
* 1.35 kohm lifts vb_cas so that m_cs sits about 0.1 V above its V_dsat at slow_hot, and xpcs
* keeps its own margin at the crossings
xrk vb_cas vb_cs vss sky130_fd_pr__res_high_po w=1.41 l=5.4
* the replica is the cascoded pair, so its m_cs has the core's V_DS at every corner
xrepcas vb_cs vb_cas csdrain vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrepcs csdrain vb_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* follower bias
* 133 uA for one finger of m_sf at 3.2 mA over 24
xpsf vb_sf vbf vdda vdda sky130_fd_pr__pfet_01v8 w=266 l=0.5 nf=28 ad=38.57 as=41.325 pd=274.12 ps=293.7
xrepsf vb_sf vb_sf outlevel vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.8 kohm puts the replica source, and so rf_out, at 0.5 V
xro outlevel vss vss sky130_fd_pr__res_high_po w=1.41 l=15.0

* sink bias
* 44 units, 100 uA for one finger of m_sink at 3.2 mA over 32
xpsink vb_sink vbp vdda vdda sky130_fd_pr__pfet_01v8 w=18.13 l=0.5 nf=4 ad=2.629 as=3.944 pd=19.29 ps=28.94
* 3.5 kohm drops the replica drain to 0.5 V, the V_DS of m_sink at rf_out
xrdsink vb_sink sinkdrain vss sky130_fd_pr__res_high_po w=1.41 l=13.4
xrepsink sinkdrain vb_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
xoffq vbq en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffd vbd en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcg vb_cg en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcas vb_cas en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcs vb_cs en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsf vb_sf en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsink vb_sink en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain mode
* Every bias that the mode turns off has its own source and a clamp, with no switch in series with a
* bias net, so the sources restart in tens of nanoseconds when the clamp lets go.
xgain_p gain_n low_gain vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_n gain_n low_gain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vb_cgh, m_cg's second half
* a copy of the vb_cg leg, so vb_cgh comes back from its clamp as fast as vb_cg wakes
xpcgh vb_cgh vbf vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xrepcgh2 vb_cgh vb_cgh xlevelh vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrxh xlevelh vss vss sky130_fd_pr__res_high_po w=2.85 l=59
* 1.25 pF, as on vb_cg, for the gate noise of half of m_cg
xccgh vb_cgh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* vb_sink2, m_sink's 24 fingers
* a copy of the sink leg, 100 uA into one finger
xpsink2 vb_sink2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=18.13 l=0.5 nf=4 ad=2.629 as=3.944 pd=19.29 ps=28.94
xrdsink2 vb_sink2 sinkdrain2 vss sky130_fd_pr__res_high_po w=1.41 l=13.4
xrepsink2 sinkdrain2 vb_sink2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsink2 vb_sink2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* sink boost
* In low gain 450 uA more enters the sink replica below its drain resistor, so one finger at 550 uA sets
* the 8 fingers of m_sink on vb_sink at 4.4 mA. The common-source path's 7.8 mA is off then, and the
* extra current in the combiner raises the input compression point of low gain by about 1.5 dB.
xpsinkl sinkboost vbp vdda vdda sky130_fd_pr__pfet_01v8 w=81.6 l=0.5 nf=18 ad=11.83 as=13.05 pd=86.8 ps=95.5
xsinksw sinkdrain gain_n sinkboost vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-gain clamps
* 4 um, so the sources' currents leave the clamped nets near vss
xlowcgh vb_cgh low_gain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlowcas vb_cas low_gain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlowcs vb_cs low_gain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlowsink2 vb_sink2 low_gain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps of the mode's sources
xoffcgh vb_cgh en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsink2 vb_sink2 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_bias
