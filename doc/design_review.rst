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
     - wake bench (en high at reset); logic bench cases for en glitches during each bit and cal_start while busy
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
     - logic bench, en falling at offsets around the commit edge (calibration request note)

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

First-article findings
----------------------

The first article was reviewed as built, with CI run on a clean clone and scratch copies of the lna bench. Its
findings A1 to A10 and the state of each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The search balanced away from the code of least S11; at fast_hot it stopped at code 17 (-8.29 dB) and
       20 mismatch samples reached -7.96 dB.
     - high
     - less capacitance at x (lvt M_cg of 28 fingers, 64 CS fingers, 7 pF C_cs), and a replica that is a whole
       copy of M_cg at a quarter of its current density, so that its output-resistance term follows M_cg's over
       the corners, with R_ref at 134 ohm. The search ends at codes 16, 20, 18 and 16, within 0.11 dB of the
       least S11 of each corner and at the code of least S11 at slow_hot, the corner of the worst S11; the gap
       left is listed as calibration_balance in signoff/pending.
     - s11 and s11_mismatch at four corners; `make s11-sweep`, recorded in doc/s11_sweep.rst
   * - A2
     - One code moved the comparator input by 0.41 mV against 0.54 mV of offset sigma.
     - high
     - a comparator with two auto-zeroed preamplifier stages, a 16 um2 latch pair and second-stage loads
       of four times the area: 0.089 mV sigma at tt and 0.141 mV at fast_hot, against 0.37 mV a code in the transient at tt. Three sigmas exceed a code at
       fast_hot, so comparator_offset stays open. At reltol 1e-5 the lna bench found code 16 at tt, as at the
       default tolerance.
     - comparator_offset and comparator_decide rows; code spread of s11_mismatch
   * - A3
     - The wake bench started every corner from the tt long-sleep levels.
     - medium
     - the wake bench starts from the operating point with en low of its own corner.
     - wake and function rows
   * - A4
     - en, rst_n and cal_start came from ideal sources straight onto transistor gates.
     - medium
     - the top level receives them with kit buffers on vccd; benches drive every digital port through kit buffers.
     - lna, wake and powerdown benches; tests/test_decks.py
   * - A5
     - NF rose at both band edges, from the flicker noise of M_cs and the pole at y.
     - high
     - see A1 for the input node; R_b1 at 1.9 kohm. The pole at y still costs 2.5 to 3 dB of S21 at 2.5 GHz
       on the drawn core and kept NF at slow_hot near 5.2 dB. The noise-figure redesign below closed it.
     - nf and s21 rows; `make noise-breakdown`
   * - A6
     - Phase-end logic untested, post-processors retyped the decks' times, a missing tone passed unless zero.
     - medium
     - tabard/edges.py with tests; times read from the records; the tone is checked for presence, size and fit.
     - tests/test_edges.py, tests/test_posts.py, tests/test_measure.py
   * - A7
     - The powerdown bench held the reset code and never ran the synthesised logic.
     - medium
     - it calibrates with the gate-level cal_sar on transistors before the sleep and prints the code it holds.
     - pd_current and pd_settled rows
   * - A8
     - The comparator was a double-tail latch, not the StrongARM that the specification names.
     - medium
     - a StrongARM latch behind two auto-zeroed pfet_01v8_lvt stages (change C2 below).
     - comparator rows; lna bench at every corner
   * - A9
     - Comments disagreed with the netlists.
     - low
     - the changed blocks carry comments of what they hold.
     - reading
   * - A10
     - Least mu 1.07 on the schematic; crossings not run.
     - medium
     - stability is simulated on the drawn core (least mu 1.069 at fast_hot); the crossings run from
       tools/crossings.toml. With low passives at 1.62 V and 85 C the search reaches code 31 and M_src leaves
       saturation. The noise-figure redesign below closed it.
     - stability row; `make crossings`, recorded in doc/crossings.rst

Review of the changed plan
--------------------------

The changes C1 (input node) and C2 (comparator) were reviewed before they were built, by reading, hand
calculation and short operating-point runs of a scratch copy. Findings D1 to D7 are from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - x at 0.8 V cannot be reached at slow_hot: the lvt M_cg needs 0.77 to 0.80 V of V_GS with body effect,
       and the pfet source of vb_cg goes into triode. x settles at 0.65 V.
     - high
     - R_deg set for the x that is reached (139 ohm, not 180); M_src keeps 60 to 120 mV of margin at slow_hot at
       the calibrated code. The pfet source stays in triode at the hot corners, and its margin is printed.
     - headroom row (sat_min_mv); sat_bias_cg_mv and sat_bias_sf_mv of the lna bench
   * - D2
     - The headroom budget used the tt currents; the DAC gives 1.2 mA at slow_cold and 3.1 mA at fast_hot.
     - medium
     - headroom read from the lna bench at every corner at the calibrated code.
     - headroom and replica_margin rows
   * - D3
     - The CS branch alone puts 0.46 pF at x, over its 0.40 pF line.
     - medium
     - M_cs cut to 64 fingers and C_cs to 7 pF; budget in the comments of lna_core.
     - s11 rows
   * - D4
     - The preamplifier's own offset is divided only by 1 + A.
     - medium
     - two auto-zeroed stages, the second storing what the first leaves.
     - comparator_offset row
   * - D5
     - One clk edge both opened the feedback and moved the plate.
     - medium
     - the comparator makes its own delayed phases from clk, about 2 ns a step at tt.
     - comparator_decide row at every corner
   * - D6
     - A DAC base of 25 left the balance near code 9.
     - low
     - R_ref sets the balance instead; the codes found are printed and held to 1 to 30.
     - cal_range row
   * - D7
     - The power budget was not itemised from a measured operating point.
     - low
     - power read from the lna bench's transient: 22.5 mW at tt.
     - power row

Noise-figure redesign
---------------------

The drawn core missed the nf row at slow_hot and fast_hot and held S11, S21 and saturation with little margin.
N1 to N3 came from a reading of the first plan of the redesign against the requirements and the netlists, and N4
and N5 from a clean-clone run of the drawn core and single changes to its slow_hot deck. The changed plan (lvt
devices in the signal path, a weak-inversion leg for the vb_cg and vb_sf sources, less capacitance at x) was then
reviewed before it was adopted, by reading, hand calculation and schematic decks of a scratch copy with the
logic's outputs held. N6 to N10 are from that review. The runs in the last column were made on the final design,
in the CI run named by the datasheet's results table and by `make crossings` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The first plan asked for the pole at y above 4 GHz. That needs C_y at most 115 fF at slow_hot, and with
       M_sink's share set by its f_T and the cancelling condition it takes about 1.8 times the combiner current,
       which breaks the power row. Halving C_y takes only 0.13 dB off the 2.5 GHz point.
     - medium
     - no pole target. The combiner moved to lvt at 3.2 mA with fewer fingers, which takes gate capacitance off
       y, and the pole is recorded at every corner.
     - model bench, c_y_ff and y_pole_ghz at every corner (noise figure note)
   * - N2
     - 50 mV of saturation with the vb_cg source as a vbp unit needs about 1.80 V at slow_hot.
     - high
     - the vb_cg and vb_sf sources have a gate of their own near weak inversion (source leg note).
     - lna bench, sat_bias_cg_mv and sat_min_mv at every corner and crossing
   * - N3
     - NF at most 4.8 dB and S11 at most -8.5 dB at slow_hot close at zero margin together: the S11 target needs
       about 47 fF off x, more than x's whole wiring (34.4 fF).
     - medium
     - C_cs 4 pF (about 60 fF less at x), M_cg at L = 0.18 and a calibration target 6% higher; M_cs gains gm on
       lvt instead of width.
     - noise budget of the noise figure note; lna bench at slow_hot
   * - N4
     - The DAC cannot reach 50 ohm at slow_hot (53.8 ohm at code 31), and two crossings end at code 31.
     - high
     - the shorter M_cg needs less current for its gm and the target is higher, so the search ends at codes 9
       to 23 over the corners and crossings.
     - lna bench at the corners and crossings (`make crossings`), code and S11
   * - N5
     - M_cs's flicker noise sets the worst NF at fast_hot (0.3 GHz), where the constant-gm loop gives it 54% more
       current than at tt.
     - medium
     - M_cs on nfet_01v8_lvt, which shows no flicker excess at 0.3 GHz.
     - `make noise-breakdown` at fast_hot, and the nf row there
   * - N6
     - The weak-inversion leg taken from vbn with 1 pF on its gate delays the wake: 207 ns at slow_cold and
       199 ns at slow_hot in the review's deck, 213 and 205 ns in the wake bench.
     - high
     - the leg starts from vbp, which the start-up kick brings up within a few ns, and its gate filter is
       0.2 pF.
     - wake bench at the four corners
   * - N7
     - Power at tt has half a sigma of margin: 24.54 mW nominal, 0.83 mW sigma over 20 samples in the review's
       deck, 8 of 20 samples above 25 mW. M_cs is mirrored 32 times from a two-finger lvt replica.
     - medium
     - not taken. The power row is a typical figure at 1.8 V and 27 C, and the noise row at slow_hot has no
       other lever of that size. The spread is printed by the tt samples of the mismatch run and given in the
       datasheet.
     - power row at tt; power_mw of the 20 tt samples of the lna bench
   * - N8
     - At L = 0.25 and V_SD of 0.17 to 0.41 V the weak-inversion sources pass 76 to 83% of their ratio, so x
       sits about 100 mV under the replica's level, spreads by 19 to 21 mV over mismatch, and M_src at
       slow_cold falls to 43 mV in some samples.
     - medium
     - the sources and xpq at L = 0.5, with R_x set again for the margins of M_src and the vb_cg source.
     - lna bench at every corner and the 80 samples of s11_mismatch, sat_src_mv and sat_bias_cg_mv
   * - N9
     - At ss with low passives at 1.62 V the vb_cas source is 37 mV into triode, which sat_min_mv now counts.
     - medium
     - the cascode lift shortened to 1.35 kohm and R_deg lowered to 126 ohm, which lets x fall for the vb_cg
       source.
     - lna bench at the crossings (`make crossings`), sat_min_mv
   * - N10
     - The plan's x column held the replica's source with the replica on, about 100 mV above node x.
     - low
     - the lna bench prints x_mv, the voltage of rf_in at its operating point.
     - lna bench at every corner
   * - N11
     - Found in the CI run of the redesign, not by the review. Over the 20 mismatch samples at slow_cold the
       least S21 spreads from 9.58 to 11.02 dB (sigma 0.34 dB), and one sample is under 10 dB; over those at
       slow_hot the greatest noise figure is above 5 dB in two samples (5.02 dB). The s21 and nf rows hold the nominal
       design only. The combiner and M_cs are mirrored from one- and two-finger lvt replicas.
     - medium
     - not made in this change. Larger replicas for the combiner and M_cs would cut the spread at the cost of
       bias current; the spread is given in the datasheet.
     - the 80 samples of the lna bench in each sign-off run (s21_min_db and nf_max_db of every sample)

Gain step
---------

The plan of the gain step was read twice before circuit work. G1 to G3 came from a reading of the first plan
against the requirements and a clean-clone run of the noise-figure redesign. The changed plan (the common-source
path, half of M_cg and three quarters of M_sink turned off through their own gate biases, the mode held by cal_sar
during a search) was then given with the requirements to one reviewer who had no part in it, who worked cases by
hand and with single-device operating points of the kit's models. G4 to G7 are from that review. G8 came from the
stepped-power runs of the plan on a scratch copy, before the design was fixed. The runs in the last column are those
of the sign-off run named by the datasheet's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The first plan asked for a low-gain IIP3 of +5 dBm on the model. With the common-gate stage unchanged,
       M_cg cuts off near v_x = I_cg R_in, 96 mV at tt (about -10 dBm of one tone), in either mode, and the
       model's series does not see cut-off.
     - high
     - a row on the input compression point on transistors, 5 dB above high gain; half of M_cg off in low gain,
       so the other half runs at a larger V_ov.
     - gain_mode bench, p1db_low_gain at every corner; two tones at tt in both modes (`make iip3-check`)
   * - G2
     - The common-source path turned off gives 5.0 to 7.2 dB of step at the measured path ratios, short of 10 dB.
     - high
     - the rest of the step from half of M_cg and 24 of M_sink's 32 fingers off (G8).
     - gain_mode bench, gain_step at every corner
   * - G3
     - A mode change during a comparison steps the supply by about 6 mA, which moves the replica by more than
       one code (0.37 mV), and a wrong early bit can leave the code 16 steps off.
     - medium
     - cal_sar holds the mode while a calibration is wanted or running and applies a change after cal_done.
     - logic bench, gain_low at 57 points of a search against a replica model that moves six codes on a change;
       gain_switch bench
   * - G4
     - A pfet pass device joining vb_sink2 to vb_sink (0.67 to 0.83 V) stays in weak inversion: 293 kohm at tt and
       12 Mohm at slow_cold, so vb_sink2 would take 4 us at tt and 200 us at slow_cold to come back, and 24
       fingers of M_sink would stay off after a switch to high gain.
     - high
     - no switch in series with a bias net. vb_sink2 has its own sink leg, and a clamp turns it off.
     - gain_switch bench, low to high at every corner
   * - G5
     - With three flops between the pin and the analog, a change just after a clock edge reaches the bias 150 ns
       later, which leaves about 50 ns to restart the common-source path (about 57 ns by hand at tt).
     - high
     - the pin passes one flop on the falling edge and the mode register loads on the next rising edge, 25 to
       75 ns; the bench puts each edge 2 ns after a falling clock edge, the worst phase.
     - gain_switch bench at every corner
   * - G6
     - The pass device on vb_cgh shares 1.3 pF of charge with vb_cg when it closes. vb_cg falls toward 0.75 V,
       M_cg is cut off and M_src pulls x down at about 16 mV/ns until xpcg has restored 1.85 pC (about 19 ns).
     - medium
     - vb_cgh has its own leg, a copy of vb_cg's, and a clamp. The second finger of vb_cg's replica sits on
       vb_cgh, so vb_cg rises in low gain by the extra V_GS of M_cg's half and x holds.
     - gain_switch bench; gain_mode bench, sat_src_low_mv and sat_cg_low_mv
   * - G7
     - The sink replica is one 4 um finger. Split 1 to 3 in narrow fingers it needs 30 to 42 mV more gate
       voltage at the same density, which sets the combiner 34 to 40% high; as four 4 um fingers it needs 300 uA
       more in high gain, which breaks the power row by 0.03 mW.
     - medium
     - the finger is kept, and in low gain only 450 uA more is switched into it below its drain resistor.
     - power row at tt; gain_mode bench, power_high_mw and power_low_mw
   * - G8
     - Found in the stepped-power runs of the plan, not by the reviewer. With the common-source path off M_sf's gate
       is still, and M_sink must drive rf_out alone against the follower's 1/gm_sf, so two thirds of its signal
       current is lost in M_sf and it reaches its bias at about -18 dBm. Low gain then compressed 2.9 dB below
       high gain at tt, and less combiner current, as the first plan had it, would lower it further.
     - high
     - 8 of M_sink's fingers carry the combiner current in low gain, at 4.4 mA, so gm_sink falls while the
       current that sets the swing rises. Eight variants are in the gain step note; none met the compression row
       at slow_cold.
     - gain_mode bench, p1db_low_gain at every corner
