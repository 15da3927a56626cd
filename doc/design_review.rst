Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation against the requirements and the
kit's models. The table keeps each finding with its failing case, its severity, the fix that the design carries and
the run or test that covers it. Findings R1 to R8 are from the first review; C1 to C3 are from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a replica step of d = 0.5 the replica drain drops 1.5 times as far as the main device's, so at
       slow_hot above code 22 the replica enters triode, reads about 1.2 kohm and every bit is kept.
     - high
     - d = 0.2; the replica keeps 50 mV of V_DS over V_dsat in both phases at every code the search can visit.
     - lna bench, replica_margin_mv at every corner; s11 rows at slow_hot
   * - R2
     - With the follower gate DC-coupled to z, rf_out follows vdda and falls to 0.04 to 0.28 V at slow_hot,
       below the sink's V_dsat, so the cancelling collapses.
     - high
     - both combiner gates AC-coupled and biased; rf_out held near 0.5 V by its own bias.
     - lna bench, sat_sf_mv and sat_sink_mv at every corner; s21 and nf rows
   * - R3
     - An uncascoded M_cs adds 0.5 to 1.3 pF of Miller capacitance at x, res_high_po moves +17% at slow_hot and
       a small comparator pair has 1.6 to 2.6 mV of offset, so S11 reaches -8.1 dB or worse.
     - high
     - M_cs cascoded; C_x 0.8 pF or less at the high-cap corner with the pad; 45 ohm target; comparator input
       devices of 50 um2 or more.
     - s11 at every corner and s11_mismatch (10 samples); lna bench prints rin_1g_ohm
   * - R4
     - After a long sleep x and rf_out have leaked away; with 1 nF board blocks and the follower charging rf_out
       toward vdda the wake takes 230 to 310 ns, and a 1 us sleep never shows it.
     - high
     - 100 pF board blocks; bias clamps hold the follower off in sleep; the wake bench starts the sleep from the
       long-sleep port voltages.
     - wake and function rows at every corner
   * - R5
     - The free-running clock toggling the clock gate, the en synchroniser and a clock buffer draws 1.6 to
       3.0 uA at fast_hot in power-down.
     - high
     - the clock gate sits at the clk port and en closes it; nothing else in cal_sar is clocked in sleep.
     - pd_current row with the clock running through the sleep
   * - R6
     - With en already high at reset no edge starts a calibration, and a 30 ns low pulse of en between clock
       edges collapses the bias while the search goes on with a dead replica.
     - medium
     - a calibration runs whenever en is high and no valid code is held; a low level of en clears the search
       asynchronously and restores the previous code.
     - wake bench (en high at reset); logic bench cases for glitches and cal_start while busy (not built yet)
   * - R7
     - At x = 0.45 V the current sink cannot be both saturated and quiet.
     - medium
     - x at 0.6 V; M_src at gm/ID of 5 or less; noise budget with its term at 0.35.
     - nf rows; lna bench sat_src_mv
   * - R8
     - The pole at y was missing from the roll-off budget; 250 ohm with 0.18 to 0.25 pF puts it at 2.2 to
       3.5 GHz and S21 at 2.5 GHz falls 1.6 to 3 dB.
     - medium
     - R_cg C_y of 40 ps or less; roll-off budget of 2 dB.
     - s21 at every corner
   * - C1
     - At slow_hot with balance near code 6 the first trials (16, 24, 28, 30, 31) push the replica into triode
       in phase B, so its resistance reads high, every bit is kept and the search ends at 31.
     - high
     - the replica drain load is smaller than 4 R_cg, with R_ref corrected for it, so the replica stays
       saturated in both phases at all 32 codes at slow_hot.
     - lna bench, replica_margin_mv at every corner; an operating-point sweep of all 32 codes in both phases at
       slow_hot, run once outside CI with the lna bench's small-signal netlist, gave 367 mV at least (phase B,
       code 31)
   * - C2
     - A power-down bench that starts with the board blocks still charged measures the slow discharge of x and
       rf_out, not the lasting current, which can be higher.
     - medium
     - the powerdown bench starts from the long-sleep port voltages and prints the drift between two halves of
       its window.
     - pd_current and pd_settled rows
   * - C3
     - en falling just after the clock edge that stores a result cuts the pulse of an asynchronously closed gate,
       so a mix of the old and new codes can be kept and marked valid.
     - medium
     - a latch-based clock gate (sky130_fd_sc_hd__dlclkp), so a started pulse completes; the result is built in
       a spare code register and committed by one select flop, with its valid bit beside it.
     - logic bench case (not built yet)

Changes to the plan
-------------------

The plan was changed where a simulation showed a case it did not survive. Each change was worked through the
cases above again by hand (headroom at slow_hot, the search's sequence, the wake) before it was adopted.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Change
     - Covered by
   * - P1
     - The kit's channel noise (gamma 1.5 to 1.9) gives M_src alone F - 1 of 0.93 against 0.35 in the budget.
     - high
     - M_src degenerated by 45 ohm; every mirror on vg_src carries 45 ohm x 40 / n for its n fingers, so the
       calibration ratios hold.
     - nf rows; lna bench sat_src_mv at slow_hot
   * - P2
     - With about 1.1 pF at x instead of 0.8 pF, a 45 ohm target puts the calibrated S11 at -7.7 dB at
       2.5 GHz, and the core reaches 45 ohm only near code 31.
     - high
     - R_ref raised so the search balances near 55 ohm of low-frequency input resistance, where the greatest S11
       over the band is least.
     - s11 and s11_mismatch rows
   * - P3
     - A PMOS mirror for the reference current 2 d I_r needs 1.28 V of V_SG at slow_cold and pushes the step sink
       toward triode; a low-threshold mirror was 16% off in ratio.
     - medium
     - R_ref is the top of the replica's own drain load, so the same current step moves both sides and the
       ratio is exact. vdda must stay quiet from sample to compare.
     - lna bench at every corner; s11_mismatch
   * - P4
     - A StrongARM on held (capacitive) and live (resistive) shifted its trip point by more than 2 mV through
       kickback.
     - medium
     - the comparator samples both inputs on 3 pF before its latch fires.
     - s11_mismatch (10 samples)
   * - P5
     - At slow_cold the replica, and so both comparator inputs, sit at 0.43 to 0.47 V, where the nfet pair of a
       StrongARM does not conduct; the comparator gave one answer whatever the sign and the search ended at
       code 0 or 31. A PMOS StrongARM needs an lvt pair to conduct there, and with it the latch pfets gave
       1.4 mV of offset.
     - high
     - a double-tail comparator (lvt pfet preamplifier of 480 um2 a device, then a latch), sampled inputs;
       0.54 mV offset sigma over 12 seeds and correct decisions from 0.35 to 0.85 V at every corner. The
       specification names a StrongARM comparator, so the change stands for its owner's word.
     - cal_range row at every corner; s11_mismatch
