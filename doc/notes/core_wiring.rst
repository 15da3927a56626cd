Wiring capacitance of the drawn core
====================================

The drawn core adds capacitance at every signal node, most of it at the input. The table gives what Magic
extracts from each node to all others, summed over the node pairs of build/signoff/lna_core/netlists/lna_core.spice
after `signoff run signoff/lna_core.toml -j 1`. It leaves out the capacitance that Magic puts between the met4
and met3 plates of each MIM, which lies in parallel with the capacitor itself: 425.6 fF on C_cs, 65.2 fF on C_sk
and 43.9 fF on C_sf, about 4% of each.

====  ================  =========  ===========================================
Node  First draw (fF)   Now (fF)   Largest parts now (fF)
====  ================  =========  ===========================================
x     73.6              67.8       y 31.9, vss 19.0, sdeg 9.1, vg_src 4.7
gcs   107.5             106.7      vss 99.3, d 6.4
y     70.2              65.2       x 31.9, vss 19.9, z 9.2, vb_cg 3.7
z     95.7              74.4       vss 30.0, d 28.8, y 9.2, vb_cas 5.5
====  ================  =========  ===========================================

The 99 fF from gcs to vss is the bottom plate of the 10 pF C_cs, about 5,200 um² of met3 over the substrate. The
kit's model of cap_mim_m3_1 holds no such capacitance, so the schematic never saw it, and no drawing of a 10 pF
cap_mim_m3_1 avoids it: moving it to x instead costs the same input match. The x to y part is the finger wiring
of M_cg, and the x to sdeg part that of M_src.

M_src now has narrow met2 buses at the ends of its strips, and M_src and M_cas have met1 over only the 60% of
each strip next to its own bus, which took x to sdeg from 13.5 to 9.1 fF and z to d from 47.4 to 28.8 fF. The drops of the
load array are sized for their current (y to z from 12.0 to 9.2 fF), and the x spine is 0.6 um wide. The same
change on M_cg took x to y from 31.9 to 15.1 fF but made S11 worse, -8.18 instead of -8.25 dB at tt and -7.33
instead of -7.43 dB at fast_hot: y follows x in phase with a gain of about six, so the current through that
capacitance flows into x, as from a negative capacitance. M_cg keeps its full strips.

At the current sizes
--------------------

After the resize to the current circuit (M_cg at 32 fingers, M_cs and M_cas at 72), the sums are printed by
`.venv/bin/python layout/node_caps.py` from the netlist of `signoff run signoff/lna_core.toml -j 2`. Besides the
MIM plates, the sum for x leaves out its part to y and the sum for y its part to x, which is M_cg's own finger
wiring and helps the match. The sum for gcs leaves out its part to vss, most of which is the bottom plate of C_cs.

====  ===========  =========  ======  ===========================================
Node  Before (fF)  Now (fF)   Target  Largest parts now (fF)
====  ===========  =========  ======  ===========================================
x     34.4         34.4       30      vss 17.0, sdeg 9.2, vg_src 4.7, vb_cg 3.4
gcs   8.8          8.7        5       d 7.6, vb_cas 0.7, z 0.4
y     36.0         31.7       20      vss 22.0, z 5.1, vb_cg 4.2
z     82.8         67.5       40      vss 31.1, d 23.3, vb_cas 6.4, y 5.1
====  ===========  =========  ======  ===========================================

M_cas now has narrow met2 buses at the ends of its strips, 1 um high, and met1 over 45% of each strip, which took
z to d from 34.4 to 23.3 fF. The z bus is drawn on met4 alone, with via3 down to the met3 of each drop and strap,
and the y bus left of the last y strip is only as wide as the current of the strips to its left. Together these
took z to y from 8.9 to 5.1 fF. The wiring at x and gcs is unchanged.

The amplifier was run at slow_hot on each drawing (`signoff sim signoff/tabard_lna.toml lna s11_sweep --corner
slow_hot --samples 0 -j 2`).

==========================  ===========  ==================  ==============
Figure at slow_hot          Before       M_cas and z bus     y bus
==========================  ===========  ==================  ==============
S11, greatest in band (dB)  -7.599       -7.597              -7.589
S11 at the best code (dB)   -7.654       -7.652              -7.643
NF, greatest in band (dB)   5.166        5.160               5.155
S21, least in band (dB)     10.70        10.75               10.81
==========================  ===========  ==================  ==============

The smaller capacitance at y and z lifts the least S21 and lowers the greatest NF a little, but the input match is
set by x, which these steps leave as it was, so S11 still misses its -8 dB limit at slow_hot. At about 0.07 dB of S11
for each 10 fF at x, the 0.4 dB still missing would take some 60 fF off x, more than all of its wiring outside M_cg.

The lna bench was run on the extracted core (`signoff sim signoff/tabard_lna.toml lna --corner tt,fast_hot
--samples 0 -j 2`, on a copy of the project whose bench left out the saturation probes of the core) and on the
schematic without estimated wire loads (the same command with --schematic, one corner at a time).

==========================  ==============  ==============  ====================  ====================
Figure                      tt, schematic   tt, extracted   fast_hot, schematic   fast_hot, extracted
==========================  ==============  ==============  ====================  ====================
S21, least in band (dB)     12.19           10.90           12.17                 11.02
NF, greatest in band (dB)   5.015           5.013           5.792                 5.776
NF at 1 GHz (dB)            4.47            4.51            5.06                  5.09
S11, greatest in band (dB)  -9.65           -8.25           -8.63                 -7.43
S11 at the reset code (dB)  -9.37           -8.09           -8.68                 -7.47
R_in at 1 GHz (ohm)         48.9            46.1            46.2                  43.0
calibrated code             9               9               17                    17
==========================  ==============  ==============  ====================  ====================

On the extracted core S11 misses its -8 dB limit at fast_hot. A copy with C_cs at 5 pF (50 um square) and R_b1
twice as long, which keeps the time constant, gave -8.56 dB at tt and -7.70 dB at fast_hot in the same run, with
the greatest NF 0.07 and 0.10 dB higher, so a smaller C_cs alone does not close the gap.

The other benches of the amplifier ran on the extracted core at tt (`signoff sim signoff/tabard_lna.toml wake
stability startup sleep powerdown --corner tt --samples 0 -j 2`) and met their rows: gain after the wake
13.66 dB and settling in 99 ns, least mu 1.091 at 85 C and code 31, bias start-up in 54.6 ns, power-down current
0.17 uA.
