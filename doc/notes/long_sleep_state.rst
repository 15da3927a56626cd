Long-sleep state in the wake run
================================

The wake bench holds both pads during its sleep at the voltages that leakage leaves after a long sleep. These
levels were typed in from the typical corner. To find each corner's own levels in the same run, an operating point
with en low was run ahead of the transient and its pad voltages were set into the hold sources with alter. The
transient then ran with the logic dead: d_cosim starts Icarus once in a run, and at the second analysis ngspice
printed "This VVP simulation has already run and can not be reused" and connected none of the logic's inputs and
outputs.

The wake and power-down benches now run one transient that starts from the operating point with en low, which is
the long-sleep state. Two 1 F memories behind ideal buffers keep its pad voltages for the hold, and en rises at
10 ns, before reset ends. The pad levels found in the wake runs are far from the typed ones at the extreme
corners:

========= =========== ============
Corner    rf_in (mV)  rf_out (mV)
========= =========== ============
tt        112.4       76.5
slow_cold 19.7        15.4
fast_hot  162.2       101.5
========= =========== ============

The gain after the wake did not move at any of the three corners. The wake time stayed at 95 ns at tt and moved
from 170 to 162 ns at slow_cold and from 57 to 59 ns at fast_hot
(`signoff sim signoff/tabard_lna.toml wake --corner CORNER --samples 0`).
