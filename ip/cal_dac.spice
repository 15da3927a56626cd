* cal_dac
.subckt cal_dac vdda vss en vbp code0 code1 code2 code3 code4 vg_src

* enable inverter
* minimum devices, the load is the base switch, five nand gates and the clamp
xinvp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* base units
* 25 units of the 2/2 pfet at 2.25 uA, the low end of the range
xubase tbase vbp vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=2 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54
* series switch, on while en is high; wider than the bit switches for 56 uA
xsbase diode en_n tbase vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 0
* one unit of 2.25 uA
xu0 t0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum nand and inverter, the load is two switch gates
xnand0p on0_n code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand0q on0_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand0m on0_n code0 nand0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand0n nand0 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv0p on0 on0_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n on0 on0_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steering pair, 2 um so that it stays in triode at 36 uA and adds little charge
xson0 diode on0_n t0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoff0 dump on0 t0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
* two units of 2.25 uA
xu1 t1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnand1p on1_n code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand1q on1_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand1m on1_n code1 nand1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand1n nand1 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1p on1 on1_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n on1 on1_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xson1 diode on1_n t1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoff1 dump on1 t1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
* four units of 2.25 uA
xu2 t2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xnand2p on2_n code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand2q on2_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand2m on2_n code2 nand2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand2n nand2 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p on2 on2_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n on2 on2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xson2 diode on2_n t2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoff2 dump on2 t2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
* eight units of 2.25 uA
xu3 t3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xnand3p on3_n code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand3q on3_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand3m on3_n code3 nand3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand3n nand3 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv3p on3 on3_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n on3 on3_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xson3 diode on3_n t3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoff3 dump on3 t3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
* sixteen units of 2.25 uA
xu4 t4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xnand4p on4_n code4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand4q on4_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand4m on4_n code4 nand4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand4n nand4 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv4p on4 on4_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4n on4 on4_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xson4 diode on4_n t4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoff4 dump on4 t4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror reference and dump
* fixed: 2 fingers of the m_src finger, so I_cg is 20 times the dac current
xdiode diode diode diode_source vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
* 2.5 kohm, twenty times R_deg, from two of its strips in series
xrdiode1 diode_source diode_mid vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdiode2 diode_mid vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9
* same diode, so a steered unit sees the same drain voltage on either side
xdump dump dump dump_source vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
xrdump1 dump_source dump_mid vss sky130_fd_pr__res_high_po w=5.73 l=20.9
xrdump2 dump_mid vss vss sky130_fd_pr__res_high_po w=5.73 l=20.9

* gate filter
* The diode and unit noise reaches m_src with a current gain of 20, so vg_src is filtered.
* 2.3 kohm and 2.5 pF give a corner near 12 MHz, which keeps that noise out of the low band. The
* capacitor is no larger because the DAC current has to charge it at wake.
xrf diode vg_src vss sky130_fd_pr__res_high_po w=1.41 l=8
xcf vg_src vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3

* power-down clamp
* minimum width, it discharges 2 pF and then holds only leakage
xoff vg_src en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cal_dac
