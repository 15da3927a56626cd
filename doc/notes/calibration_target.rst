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
