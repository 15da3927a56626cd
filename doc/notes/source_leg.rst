Weak-inversion leg for the vb_cg and vb_sf sources
==================================================

The pfet sources of vb_cg and vb_sf were units of the vbp mirror, whose pfet runs at V_SG of about 1.24 V. At
slow_hot vb_cg sits about 0.17 V under vdda, so that source was 136 mV into triode and the vb_sf source 86 mV, and
x followed the supply. Both sources now have a gate of their own, vbf, at a current density near weak inversion
(V_dsat about 0.11 V), made by a pfet diode (xpq) that an nfet mirror pulls down.

The first cut took the nfet mirror from vbn, the gate of the constant-gm loop's nfet diode, with a 1 pF filter on
vbf. It had two faults:

- The wake bench gave 205 ns at slow_hot and 213 ns at slow_cold, against 152 ns before. A trace of the bias lines
  at slow_cold showed vbn still rising 80 ns after en, so vbf stayed near vdda and vb_cg did not start to rise
  until about 100 ns. vbp, which the start-up kick pulls down within a few ns, was settled long before.
- The greatest noise figure at fast_hot rose from 4.40 to 4.66 dB, at 0.3 GHz. The noise bench put F - 1 of 0.11
  there on the nfet mirror (W 12, L 1), whose flicker noise the pfet ratio of 3.7 carried onto vb_cg.

The leg now starts from vbp. A 27 uA pfet on vbp feeds an nfet diode, and an nfet twice its size draws 54 uA
from the pfet diode, so the mirror's noise reaches the sources with half the first cut's power. vbf is filtered
by 5 kohm into 0.2 pF and the source gates. A minimum pfet holds vbq at vdda and a minimum nfet holds the
nfet diode at vss in sleep. The sources and xpq are drawn at L = 0.5, because at L = 0.25 the sources passed only
76 to 83% of their ratio at the V_SD of slow_hot, which put x 100 mV lower than the replica's own level at every
corner and spread it by 19 mV over the mismatch samples.

With the leg at 108 uA the wake bench gave 134 ns at slow_cold, and the greatest noise figure at fast_hot came
back to 4.38 dB. Every run here was `signoff sim signoff/tabard_lna.toml BENCH --corner CORNER --samples 0` on the
working copy of the noise-figure redesign. The leg was halved later for the power row, and the CI run of commit
6937562 gave a wake of 144 ns at slow_cold and 140 ns at slow_hot. The noise bench there puts F - 1 of 0.09 at
0.3 GHz on the vb_cg source itself at fast_hot and nothing above 0.01 on the mirror.

At ss with low passives (1.62 V, 85 C) the first runs of `make crossings` still showed the vb_cg source 9 mV and
the vb_cas source 14 mV into triode. R_deg was lowered from 139 to 126 ohm, which gives M_src the headroom to lower
x by about 25 mV, and the cascode lift resistor was shortened from 1.65 to 1.35 kohm. The same crossing then gave
4 mV for the vb_cg source, 11 mV for the vb_cas source and 65 mV for M_src, at a cost of 0.04 dB of the greatest
noise figure at slow_hot.
