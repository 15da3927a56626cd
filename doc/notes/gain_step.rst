Gain step for strong blockers
=============================

Low gain must lower S21 at 1 GHz by 10 to 16 dB, keep S11 at the calibrated code, and raise the input 1 dB
compression point by at least 5 dB over high gain. The first plan was to turn the common-source path off, which
gives about 6 dB at the cancelling condition, and to take the rest from the combiner's current. Runs of the stepped
power transient (the method of the gain_mode bench, on a scratch copy with a schematic core and the logic held)
showed two things that the plan had missed:

- In high gain the input compression point is -16.6 dBm at tt. The gain falls gradually, well before M_cg's
  cut-off near -10 dBm, while y still follows x within 0.5 dB at -15 dBm.
- With the common-source path off, M_sf's gate is still, so the follower is only a load of 1/gm_sf on rf_out, and
  M_sink must drive rf_out alone against it. Two thirds of M_sink's signal current then flows in M_sf, and M_sink
  reaches its 3.2 mA bias at about -18 dBm of input, so the low-gain compression point was 2.9 dB below high
  gain's. Less combiner current would make this worse.

The mode therefore takes its step where it also widens the linear range. In low gain three sets of devices are
turned off through their own gate biases, with no switch in the signal path:

- the common-source path (vb_cs and vb_cas clamped), 5.4 dB at tt;
- half of M_cg (vb_cgh clamped), with vb_cg raised by the replica so that x keeps its level. The other half
  carries all of I_cg at twice the density, so its gm falls to about two thirds and the input resistance at 1 GHz
  rises from 45 to 53 ohm to 62 to 72 ohm over the corners. This takes 1.3 dB more at tt and gives the
  common-gate stage about 1.4 times the V_ov. The capacitance of M_cs leaves x at the same time, so S11 improves;
- 24 of M_sink's 32 fingers (vb_sink2 clamped), with the other 8 carrying the combiner current at more than four
  times the density, so gm_sink falls to about a third while the current that sets the output swing stays. The
  combiner runs at 4.4 mA in low gain, because the 7.8 mA of the common-source path is free then. This takes
  8.5 dB more at tt.

Attempts
--------

Each line is one change of the low-gain state, with the gain at 1 GHz (dB) and the input compression point (dBm)
from the stepped transient on a schematic core, at the code of the last sign-off run at each corner. A narrow
replica (fingers of 1 to 3 um against the core's 4 um) needs 30 to 40 mV more gate voltage at the same density, so
it set about 35% more combiner current than its ratio. High gain on
the same copy gave 14.37 / 14.62 / 14.14 / 13.96 dB and -16.6 / -16.9 / -19.1 / -13.7 dBm at tt / slow_hot /
slow_cold / fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Low-gain state
     - gain (dB)
     - compression point (dBm)
   * - common-source path off
     - 8.93 at tt
     - -19.5 at tt
   * - and half of M_cg off
     - 7.63 at tt
     - -18.2 at tt
   * - and 24 of 32 M_sink fingers off, 3.2 mA
     - -0.63 / -0.74 / 0.48 / -2.07
     - -12.6 / -13.2 / -17.5 / -8.2
   * - the same, about 4.4 mA (sink replica split into narrow devices)
     - -0.91 / -1.24 / 0.10 / -2.21
     - -11.5 / -11.7 / -15.5 / -7.8
   * - the same at 4.8 mA
     - -1.08 / -1.03 / 0.25 / -2.54
     - -10.9 / -12.3 / -16.1 / -7.1
   * - the same at 6.4 mA
     - slow_cold 0.13, fast_hot -2.71
     - slow_cold -15.6, fast_hot -6.9
   * - 22 of 32 M_sink fingers off, narrow replica
     - slow_cold 1.72, fast_hot -0.40
     - slow_cold -17.0, fast_hot -9.0
   * - 24 M_sink fingers off and 18 of 24 M_sf fingers off, narrow replicas
     - slow_cold 4.06, fast_hot 2.48
     - slow_cold -16.0, fast_hot -8.7
   * - 24 M_sink fingers off, narrow replica, x raised by 80 mV
     - slow_cold 0.11
     - slow_cold -15.4

Turning M_sf's fingers off gives the load more of M_sink's current but raises the gain by the same amount, so the
compression point fell. Raising x changed nothing at slow_cold, where the common-gate stage compresses in M_cg
itself and not in M_src. More combiner current helps every corner but lowers the gain at fast_hot further, where
the step is already the largest, because low passives lower R_cg and the common-source path no longer makes up
for it. At slow_cold high gain compresses earliest of all, and low gain is held back by M_cg and the output stage
together, each about half a decibel at -15 dBm.

Switching
---------

The first cut joined vb_cgh and vb_sink2 to vb_cg and vb_sink through pass devices. The reviewer showed that a
pfet pass device on vb_sink (0.67 to 0.83 V) stays in weak inversion, so vb_sink2 would take microseconds to come
back, and that the pass device on vb_cgh shares 1.3 pF of charge with vb_cg and cuts M_cg off for about 20 ns.
The gain switch bench at tt agreed: with the pfet pass device on vb_sink2 the gain took 165 ns after the analog
edge to settle from low to high gain. Both nets now have their own legs (a copy of the vb_cg leg and of the sink
leg), and clamps turn them off. That costs 200 uA in high gain.

Result
------

The CI run on a clean clone of commit 51c17e5 (extracted core) gave the gain mode's rows below. In high gain the least S21
is within 0.01 dB of the run before the gain mode (commit 6937562) at every corner, the greatest NF is at most
0.01 dB higher (0.08 dB lower at fast_hot), and S11 came out 0.24 to 0.31 dB lower at every corner. The gates of M_cg now have 1.25 pF on each half where the whole device
had 1.25 pF, which is the likely cause; it was not run on its own. The wake grew by 7 to 12 ns (156 ns at
slow_cold) and the power at tt by 0.35 mW to 24.84 mW, from the two new bias legs.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
   * - gain_step (dB, 10 to 16)
     - 15.21
     - 15.33
     - 13.31
     - 16.34
   * - s11_low_gain (dB, -8 or less)
     - -10.14
     - -8.75
     - -9.76
     - -10.46
   * - p1db_low_gain (dB, 5 or more)
     - 5.08
     - 4.03
     - 1.54
     - 6.28
   * - gain_switch (ns, 200 or less)
     - 146
     - 158
     - 175
     - 130
   * - model_s21_low_gain (dB, 0.5 or less)
     - 7.9e-5
     - 7.0e-5
     - 5.6e-5
     - 1.2e-4

The step misses at fast_hot and the compression row at slow_hot and slow_cold. Both stay in the pending list with
these figures.
