Comparator at slow_cold
=======================

The first cal_comparator was an nfet-input StrongARM with sampled inputs. At slow_cold the replica source, and so
both comparator inputs, sit at 0.43 to 0.47 V, because the bias cannot hold x at 0.6 V on 1.62 V there. The long
nfet pair does not conduct at that level at -40 C, the latch resolved on its own offset, and the search ended at
code 0 in one build and code 31 in another. Every figure still passed at slow_cold, so only the code showed it.

A pfet_01v8_lvt input pair conducts from 0.35 to 0.85 V at every corner, but as a StrongARM its latch pfets added
offset (1.4 mV sigma, about 8 codes in a 10-sample mismatch run of the lna bench). The comparator is now a
double-tail design: the lvt pair charges its drains through a clocked tail and hands a gain of about 11 to the
latch, so the pair's own mismatch dominates. It decided +-0.5 mV correctly at all four corners from 0.35 to
0.85 V within 10.1 ns, with 0.54 mV offset sigma over 12 seeds at tt. These figures are from the comparator's own scratch benches. In `signoff sim signoff/tabard_lna.toml lna` the search then ended at
code 8 at slow_cold, and the codes of the 10 mismatch samples at tt spread with a sigma of 2.6. The row cal_range
keeps the search inside the code range at every corner.

The double-tail comparator was later replaced by a StrongARM latch behind two auto-zeroed pfet_01v8_lvt stages,
which keeps the lvt pair's common-mode range and stores the offset instead of relying on the pair's area (see the
note on comparator offset storage).
