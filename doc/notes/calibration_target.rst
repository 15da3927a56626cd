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
small change of R_ref (code 17 at 246 ohm, 31 at 225 ohm). R_ref is now 239 ohm, which balanced at 11, 13, 9 and
22 (`signoff sim signoff/tabard_lna.toml lna --corner tt,slow_hot,slow_cold,fast_hot --samples 0`), where S11
meets its row at every corner without mismatch but with less than 0.3 dB to spare at slow_hot and fast_hot. A
replica that follows the input resistance at fast_hot is the fix still open.

Code spread and solver tolerance
--------------------------------

Over the 20 mismatch samples of each corner in `signoff run signoff/tabard_lna.toml`, the calibrated code
ranged from 9 to 12 at tt (nominal 11), 11 to 15 at slow_hot (13), 6 to 11 at slow_cold (9) and 18 to 24 at
fast_hot (22). `make check` prints this spread after each run with `tools/sweep_tables.py codes`.

The calibration transient of the lna bench at tt, taken from the run of `make s11-sweep` with `.options
reltol=1e-5` added and run by ngspice with the start-up file that signoff writes, ended at code 11, the same code
as at the default tolerance, in 148 s of one core.
