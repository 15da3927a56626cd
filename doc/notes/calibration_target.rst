Calibration target
==================

With R_ref at the plan's 4 x 45 ohm, the search kept every bit and ended at code 31 at tt. The replica read
correctly: the input resistance of lna_core at low frequency is still about 49 ohm at code 31. The plan's 45 ohm
centres the S11 window of a 0.8 pF input, but this core puts about 1.1 pF at x, and with that capacitance the
greatest S11 over the band is lowest near 55 ohm (S11 -8.2 dB from code 0 to 12, -7.7 dB at code 30, measured at
tt with the code held, in a scratch sweep of the lna bench's small-signal deck).

R_ref was raised to about 210 ohm and the replica's fixed load lowered to keep 750 ohm in all, so the search
balances near 55 ohm. `signoff sim signoff/tabard_lna.toml lna --corner tt`
then chose code 13 with S11 of -8.10 dB, with the core of that time. The target follows the input
capacitance and has to be derived again whenever lna_core changes.

Balance against the code of least S11
-------------------------------------

With the drawn core and the auto-zeroed comparator, the held-code sweep (`make s11-sweep`) put the code of least
S11 near 19 at tt, 20 at slow_hot, 26 at slow_cold and 10 at fast_hot, while R_ref of 246 ohm balanced at 9, 10, 7
and 17. The codes move the wrong way between the corners: at fast_hot the input resistance falls by only 7 ohm over
the whole range, because m_cg loses output resistance as y falls, and the replica's balance there moves far for a
small change of R_ref (code 17 at 246 ohm, 31 at 225 ohm). R_ref was then set to 239 ohm, which balanced at 11, 13, 9
and 22 (`signoff sim signoff/tabard_lna.toml lna --corner tt,slow_hot,slow_cold,fast_hot --samples 0`), where S11
meets its row at every corner without mismatch but with less than 0.3 dB to spare at slow_hot and fast_hot. The
next section replaces that replica.

Replica at a quarter of the current density
-------------------------------------------

The search balances where the replica's resistance r_rep, read as its source step over the reference step, equals
about 0.89 R_ref. Held follows reference through the 16 pF hold capacitor, but it moved by only 0.885 of the
reference step in a scratch calibration transient at tt (code 16), which puts about 2 pF on held. The ratio r_rep /
R_ref was taken at every held code and corner from two operating points per code (phase A and phase B), in a
scratch deck that ran the cells of the lna bench, and the code that a ratio gives was checked against the
calibration transients. The search then ends at the code of least S11 only if r_rep / R_ref at that code is the
same at every corner.

With the quarter-size replica on 781 ohm that ratio was 0.820 at tt (code 19), 0.855 at slow_hot (20), 0.726 at
slow_cold (26) and 0.963 at fast_hot (10). The code of least S11 lies near a fixed input resistance of 49 to 57 ohm
at 1 GHz, while R_ref follows the res_high_po corner and temperature (1.17 times its tt value at slow_hot, 1.11 at
slow_cold and 0.88 at fast_hot). The replica read the core's input resistance within about 5%, so the balance
carried R_ref's spread into the match and ended too low at the slow corners and too high at fast_hot. The window of
R_ref that keeps all four corners at -8.12 dB or better was 0.6% wide.

The attempts below were each judged by the worst S11 of the four codes and then by the summed loss from the best,
reading the dB from the held-code table of S11. The first two were judged from the operating points only.

.. list-table::
   :header-rows: 1

   * - Replica
     - Codes tt, slow_hot, slow_cold, fast_hot
     - Worst S11 (dB)
     - Summed loss (dB)
     - Window of R_ref at -8.12 dB
   * - quarter size, 781 ohm load, 239 ohm R_ref
     - 11, 13, 9, 22
     - -8.08
     - 1.17
     - 0.6%
   * - quarter size, load of 4 R_cg (1176 ohm), best R_ref
     - 3, 4, 2, 11
     - -7.62
     - 2.32
     - none
   * - quarter size, 370 ohm load, best R_ref
     - 16, 21, 13, 21
     - -8.15
     - 0.67
     - 6.2%
   * - whole copy of m_cg, 265 ohm load, 134 ohm R_ref
     - 16, 20, 18, 16
     - -8.15
     - 0.22
     - 10.7%

The load of 4 R_cg puts the replica's drain at the voltage of y, but in phase B the replica carries 1.2 times its
share, so at fast_hot it leaves saturation above code 14 (-39 mV) and its resistance rises again with the code, and
at slow_hot it stops falling from code 15. No single R_ref then serves the four corners. A small load does the
opposite. The replica's r_o term, R_L over its intrinsic gain, is largest at fast_hot (gain 24 to 29 against 37 to
44 at tt), so removing it lowers the replica's reading at fast_hot most, and the search ends at a lower code there.
A larger replica at the same current helps again. At a quarter of m_cg's current density the ratio at the code of
least S11 spreads from 0.451 (slow_cold) to 0.560 (fast_hot), a factor of 1.24 against 1.33 with the quarter-size
copy, while the ratio still falls by 0.009 to 0.011 a code. Half and three quarters of m_cg gave windows of 8.8%
and 10.1%, and one and a half times m_cg 11.3%, so the whole copy was kept. The signal per code at tt was 0.37 mV
in the transient, against 0.41 mV before, because the step current and the slope of the ratio barely change.

R_ref is four 537 ohm strips, 134 ohm, in the middle of that window. A first transient with 137 ohm ended at 14,
18, 16 and 14, which placed the transient balance at r_rep = 0.90 R_ref, and R_ref was lowered by 2% to centre it.
`signoff sim signoff/tabard_lna.toml lna --corner CORNER --samples 0` at each of the four corners then gave these
figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S11 (dB)
     - Held-code table (dB)
     - replica_margin (mV)
     - Least headroom (mV)
     - cal_cycles
   * - tt
     - 16
     - -8.94
     - -8.91
     - 732
     - 207
     - 26.42
   * - slow_hot
     - 20
     - -8.17
     - -8.15
     - 630
     - 31
     - 26.43
   * - slow_cold
     - 18
     - -8.93
     - -8.90
     - 814
     - 157
     - 26.42
   * - fast_hot
     - 16
     - -8.63
     - -8.60
     - 664
     - 210
     - 26.42

The code rose by 5 at tt, 7 at slow_hot and 9 at slow_cold and fell by 6 at fast_hot. In the units of the operating
points (R_ref of 239 ohm), the new balance lies near a ratio of 0.505, and the ratio at the code of least S11 is
0.482 at tt, 0.509 at slow_hot, 0.451 at slow_cold and 0.560 at fast_hot. At slow_hot the two agree, so the search
ends at the best code. At tt and slow_cold the best ratio is a little lower, so the search stops 3 and 8 codes
early, where S11 is flat within 0.11 dB. At fast_hot it is higher, so the search overshoots by 6 codes instead of
12, and S11 there is 0.10 dB from its best. The replica's drain now sits about 0.8 V above its source at tt, so
replica_margin is over 600 mV at every corner. The cost is headroom at slow_hot. Code 20 draws more current than
code 13, and M_src's margin there falls from 84 to 31 mV, which leaves less room for mismatch to move the code
upward there. The balance depends on the share of the reference step that reaches held, so it has to be derived
again whenever the comparator's input capacitance changes.

Five mismatch samples at slow_hot and fast_hot (`signoff sim signoff/tabard_lna.toml lna --corner
slow_hot,fast_hot --samples 5`) ended at codes 18 to 20 and 14 to 16, with S11 from -8.17 to -8.16 dB and from
-8.69 to -8.64 dB, and the least headroom at slow_hot ranged from 22 to 51 mV. The wake bench (`signoff sim
signoff/tabard_lna.toml wake --corner CORNER --samples 0`) settled in 77, 135, 151 and 53 ns at tt, slow_hot,
slow_cold and fast_hot. The full run of 20 samples at every corner has not been made with this replica.

Code spread and solver tolerance
--------------------------------

With the quarter-size replica, over the 20 mismatch samples of each corner in `signoff run
signoff/tabard_lna.toml`, the calibrated code ranged from 9 to 12 at tt (nominal 11), 11 to 15 at slow_hot (13), 6
to 11 at slow_cold (9) and 18 to 24 at fast_hot (22). With the replica at a quarter of the current density and the
comparator with the 16 um2 latch pair, the same run (`signoff run signoff/tabard_lna.toml -j 7`) gave 13 to 18 at
tt (nominal 16), 18 to 22 at slow_hot (20), 15 to 21 at slow_cold (18) and 13 to 18 at fast_hot (16), and the
greatest S11 over the 80 samples was -8.15 dB, at slow_hot. `make check` prints this spread after each run with
`tools/sweep_tables.py codes`.

The calibration transient of the lna bench at tt, taken from the run of `make s11-sweep` with `.options
reltol=1e-5` added and run by ngspice with the start-up file that signoff writes, ended at code 11, the same code
as at the default tolerance, in 148 s of one core. With the replica at a quarter of the current density and the
comparator with the 16 um2 latch pair, the same check on the transient of `signoff sim signoff/tabard_lna.toml lna
--corner tt --samples 0` ended at code 16, again the code at the default tolerance, in 125 s of one core.
