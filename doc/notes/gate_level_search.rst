Search on the gate-level logic
==============================

The power-down bench calibrates with the synthesised cal_sar on transistors before its sleep. At ngspice's default
tolerance the search ended at code 2 at tt, where the lna bench, with cal_sar in d_cosim, finds code 9. The lna
bench's calibration deck with the gate-level netlist in place of d_cosim ended at code 30.

A trace of the first decision at tt showed the same sampled input in both runs, held 2.6 mV below live, and the
same preamplifier drains 2 ns into the decision. The latch then resolved the other way on the gate-level logic,
and the comparator kept its output high for inputs down to -7.8 mV. The same 560 ns on the gate-level logic
decided as the d_cosim run did with reltol 1e-4, with reltol 1e-5, and with a maximum step of 20 ps. The solver had
stepped over the latch's regeneration.

The power-down bench now sets reltol 1e-5 before its transient. It then found code 9 at tt and code 17 at
fast_hot, as the lna bench does, and each run took 18 minutes, so the bench's limit is 40 minutes
(`signoff sim signoff/tabard_lna.toml powerdown --corner tt --samples 0`, and with `--corner fast_hot`). The lna bench still runs at the default
tolerance. Its first decision at tt matched the tight runs, but its later decisions have not been checked at
1e-5.

With the StrongARM comparator and the extracted core the run grew longer. In the sign-off run with the comparator's
larger second-stage loads (`make signoff SIGNOFF_FLAGS="-j 7"`), the fast_hot run had not finished after 40 minutes,
and the rows pd_current and pd_settled gave no value. The same fast_hot deck, run by hand beside two to four other
simulations, took 43 minutes and gave 0.475 uA, a drift of 0.014 uA and code 16. The bench's limit is now 90
minutes. In .ci/run on clean clones of 12a1d6f and ef481f8, where it ran last with no other simulation beside
it, the run took 20 and 22 minutes.
