Replica settling after the last decision
========================================

The lna bench compares the replica source voltage at the final code between the calibration transient and the
small-signal run. At slow_cold they differed by 1.36 mV. After the last compare, the comparator's input switches
close and put their 3 pF, still at the phase B level, onto live, and at slow_cold the replica takes longer than
one 50 ns cycle to recover.

cal_sar now keeps the replica tracking at the final code for two cycles and settles for three cycles before the
first bit instead of four, so the calibration still takes 27 cycles. The two runs then agreed within 0.1 mV at
every corner in `signoff sim signoff/tabard_lna.toml lna`.

The replica's saturation margin was first taken as the least value while the replica was enabled, which caught
the turn-on edge (-45 mV at slow_hot for a few nanoseconds). The bench now takes it 1 ns before the end of each
phase A and phase B, where the comparator reads the replica.
