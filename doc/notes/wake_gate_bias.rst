Wake tail of the common-source gate
===================================

Raising R_b1, the bias resistor of the common-source gate, from 1.4 to 3.6 kohm took about 0.15 dB off the noise
figure at slow_hot and fast_hot, and made the wake miss its row at slow_cold: 219 ns against 200 ns
(`signoff sim signoff/tabard_lna.toml wake --corner slow_cold --samples 0`). After a long sleep x has leaked to
about 0.1 V and gcs sits at vss. When en rises, x climbs to its operating level through C_cs and lifts gcs above
vb_cs, and the error decays with R_b1 C_cs (36 ns at 3.6 kohm). M_cs runs at a low overdrive, so the gain stays
outside 1 dB until the error is a few tens of millivolts.

R_b1 is now 1.9 kohm (20 ns), which gave a wake of 182 ns at slow_cold in the same bench and costs about
0.05 dB of noise figure. A switch across R_b1 driven by a short pulse after en would allow the larger value; it is
not built.
