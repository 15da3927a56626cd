Time step of the wake bench
===========================

ngspice took steps of up to 1 ns through the 1 GHz tone of the wake bench, because a sine source sets no
breakpoints and the output is too small for the truncation-error control to act on. The gain fit then had too
few samples in a period and the bench failed. The transient now has a maximum step of 20 ps, which costs about two
minutes a run.

With the StrongARM comparator and the extracted core, the 20 ps maximum step made the wake bench the longest of the
amplifier's benches. In the sign-off run of this change (`make signoff SIGNOFF_FLAGS="-j 7"`) none of the four
corners finished within the bench's 20 minutes, and the rows function and wake gave no value. The same deck at tt,
run by hand beside two other simulations, took 18.3 minutes, 98,000 of its 123,000 steps before the tone starts;
with a maximum step of 0.5 ns it took 2 minutes but the gain fit had too few samples.

The maximum step is now the default (0.5 ns), and a pacer outside the amplifier, an ideal 1 pF capacitor on a 1 V,
3 GHz sine that starts with the tone, keeps the steps near 20 ps in the tone window through its own truncation
error. At tt, beside three other simulations, the run then took 7.3 minutes, with 5,800 steps before the tone and
23,500 in the window (mean 21 ps, largest 41 ps), and gave a gain of 14.1387 dB and a wake time of 77 ns, against
14.1394 dB and 77 ns with the 20 ps maximum step. The bench's limit is 30 minutes, for the runs that share the
machine during a sign-off.
