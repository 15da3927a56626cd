Time step of the wake bench
===========================

ngspice took steps of up to 1 ns through the 1 GHz tone of the wake bench, because a sine source sets no
breakpoints and the output is too small for the truncation-error control to act on. The gain fit then had too
few samples in a period and the bench failed. The transient now has a maximum step of 20 ps, which costs about two
minutes a run.
