Calibration range at the crossings
==================================

`make crossings` ran the lna, comparator and startup benches once at five crossings of the specification's ranges
(tools/crossings.toml), and its table is doc/crossings.rst. The figures below are from its latest run, with the
replica at a quarter of M_cg's current density and the comparator with the 16 um2 latch pair. The comparator and the reference decided and started
at every crossing, and S11 and S21 met their rows. Three figures did not.

At ss with low resistors and capacitors (1.62 V, 85 C) and at ff with low passives at 1.62 V and 85 C, the search
ended at code 31, the top of the DAC. There R_ref is at its low corner, so the replica balances at a lower input
resistance, and the weak or hot devices need more current to reach it. The input resistance at 1 GHz was still
50.6 and 50.3 ohm and S11 -8.54 and -8.24 dB, but with the DAC at full scale (56 units) M_src leaves
saturation by 46 and 24 mV (row headroom), and cal_range misses its top bound. The noise figure at ss with low
passives was 5.29 dB. The supply power at ff with high passives and 1.98 V was 28.6 mW, which the power row does
not bound outside typical.

The fix was left open at that run. The calibration target follows the sheet resistance of res_high_po, whose spread is
larger than the match needs, while the DAC's range and M_src's headroom were set for the four corners only. A
reference that tracks the input resistance of the core, with less R_deg on M_src at the top of the range, is the
next step.

After the noise-figure redesign
-------------------------------

The redesign raised the calibration target by 6% and shortened M_cg, which needs less current for its gm, and it
lowered R_deg to 126 ohm. `make crossings` on the redesigned core (commit 6937562) found codes from 9 (ff_cold) to
20 (ss with low passives), so no search ends at a rail. Every core device and every bias source is saturated at
every crossing. The least margin is the vb_cg source's 4 mV at ss with low passives, where M_src keeps 64 mV and the
vb_cas source 27 mV. The greatest noise figure is 4.96 dB, at ss with low passives, and S11 is -8.91 dB or less.
The supply power at the fast crossings is 28.2 to 31.7 mW, which the power row does not bound outside typical.
