Wake limited by the bias branches
=================================

After the decoupling of vb_cas and vb_cs was raised to 4 pF and 2 pF and the vg_src filter to 4 pF (for noise in
the low band), the wake bench gave 203 ns at slow_hot and 270 ns at slow_cold. A trace of the bias lines at
slow_cold showed vb_cs, vb_cas and vg_src rising at the rate that their branch currents can charge those
capacitors and C_cs: about 10 pC from the 100 uA cascode branch, and 4 pC from a DAC current of 65 uA at code 0.

The cascode branch now runs two replica fingers at 200 uA, and the vg_src filter is 2.3 kohm with 2.5 pF, which
keeps its corner and halves the charge. The wake bench then gave 95 ns at tt, 142 ns at slow_hot and 173 ns at
slow_cold (`signoff sim signoff/tabard_lna.toml wake`). The greatest noise figure at tt moved from 4.99 dB to
5.02 dB.
