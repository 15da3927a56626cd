Calibration request at the commit edge
======================================

The logic bench found two faults in cal_sar's handling of a requested calibration. Both were seen in Icarus and
in Verilator, and both are fixed in rtl/cal_sar.sv.

A request lost when en falls at the commit edge
-----------------------------------------------

With en falling in the same time step as the clock edge that commits a result, the latch clock gate still passed
the edge. The pending flop cleared its request at that edge, but the select flop, whose update was gated by the
level of en, did not commit. The old code stayed valid and no calibration followed when en rose again, although a
low level of en must restore the previous code and let the search start again. Offsets of 1 ps or more either
side of the edge passed.

The request is now cleared under the same condition that commits select (en still high at the edge), so the
two flops keep both the old code and the request, or take the new code and drop the request.

A level of cal_start taken for an edge
--------------------------------------

The cal_start synchroniser was cleared to 100 by en low. A cal_start raised during power-down and held through
the wake then shifted in as a rising edge two cycles after en rose, and started a calibration that nobody had
requested while en was high. The synchroniser is now cleared to 111, so a level present at the wake is not an
edge, and an edge while en is high is seen as before.

After the fix, `signoff sim signoff/tabard_lna.toml logic` gave failures = 0 and unknown_outputs = 0
(2999 checks in each simulator).
