Held code in the small-signal runs
==================================

The S-parameter runs hold cal_sar's outputs with voltage sources. They were first moved with alterparam and
reset, and every code then gave the same S-parameters: reset does not expand the subcircuits again, so the
sources kept the values of the first parse. The stability bench had swept one code 32 times.

The benches now move the sources with alter on their instance names (tabard.bench.hold), which takes effect at
the next analysis. A scratch sweep of the code at tt, on the lna bench's small-signal deck, then moved the input resistance at 0.3 GHz from 64 to 49 ohm as
expected.
