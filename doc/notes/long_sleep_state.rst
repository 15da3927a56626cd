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
10 ns, before reset ends. At tt the wake bench found 112.4 mV at rf_in and 76.5 mV at rf_out, as the typed levels,
and gave the same gain and wake time as before (`signoff sim signoff/tabard_lna.toml wake --corner tt --samples 0`).
