Run time of the power-down bench
================================

The power-down bench starts from the operating point with en low, calibrates with the synthesised cal_sar on
transistors, sleeps from 1.55 us with the clock running, and holds both pads at their long-sleep voltages from
1.6 to 1.95 us. It then measures both supplies over two halves of five clock cycles, from 2020 to 2270 ns and from
2270 to 2520 ns. The transient runs at reltol 1e-4 with steps of up to 5 ns. A time-step pacer outside the
amplifier, a 1 V, 3 GHz sine on an ideal 1 pF capacitor, is gated to 1.5 ns from each clock edge of the
measurement window and holds the steps there near 15 ps (14.8 ps mean in the fast_hot run).

The bench used to run at reltol 1e-5 over 4020 ns, with two halves of 20 cycles from 2020 ns, and was the longest
run of the sign-off.

Tolerance of the search
-----------------------

At the default tolerance the search on the gate-level logic still decides wrong. A scratch run at tt ended at
code 15 where the bench at 1e-5 ends at 16. Half a nanosecond before the first cmp_clk rise, held minus live was
+0.008 mV against +0.012 mV at 1e-5, so the input was right and the latch resolved the other way. At 1e-4 the same
difference was within 2 uV of the value at 1e-5 before every decision at tt and fast_hot, and every decision went
the same way. The smallest input was the first decision's at tt (+0.012 mV).

A tighter tolerance for the search alone cannot be had in one transient. An option set while a transient is
stopped is not taken up when it resumes, as an RC circuit stopped halfway and resumed at another reltol showed
(same step count).

Sleep current at 1e-4
---------------------

In sleep the logic draws its current in pulses of about 0.2 ns, from 0.6 to 0.9 ns after each clock edge at tt
and fast_hot and from 0.65 to 1.2 ns at slow_cold. At 1e-4 without help the steps across them read the logic
current 10 % high at fast_hot and 6 % high at tt. The pacer's window, from 0.3 to 1.8 ns after each edge, holds
every pulse. With it the logic current is within 0.7 % of the value at 1e-5 at fast_hot and within 0.2 % at tt,
and the analog current within 0.1 %. A 1.5 GHz pacer left the logic current 2.3 % high at fast_hot.

Measurement window
------------------

After the hold ends, the current falls by about 6 % over 2 us, most of it in the first 500 ns. Halves of 250 ns
therefore read a current about 3 % higher than halves of 1000 ns, and a drift of 0.0108 uA against 0.0143 uA at
fast_hot (both from the run at 1e-5 with steps of up to 5 ns, below). The current stays a whole number of clock
cycles in each half. The rows pd_current and pd_settled keep their limits.

Runs
----

Before and after, from `signoff sim signoff/tabard_lna.toml powerdown --corner CORNER --samples 0` on a scratch
copy of commit 9082e7e and on this deck, with wall times of runs that shared the machine with other simulations:

.. list-table::
   :header-rows: 1

   * - Corner
     - Deck
     - Wall time
     - current_ua
     - drift_ua
     - code
   * - fast_hot
     - reltol 1e-5, 4020 ns
     - 26 min 55 s
     - 0.47006
     - 0.014247
     - 16
   * - fast_hot
     - this deck
     - 10 min 35 s
     - 0.48498
     - 0.010259
     - 16
   * - tt
     - reltol 1e-5, 4020 ns
     - 28 min 25 s
     - 0.1519
     - 0.0045925
     - 16
   * - tt
     - this deck
     - 9 min 39 s
     - 0.15656
     - 0.0040272
     - 16
   * - slow_cold
     - reltol 1e-5, 4020 ns
     - 30 min 25 s
     - 0.1273
     - 0.0039896
     - 18
   * - slow_cold
     - this deck
     - 8 min 50 s
     - 0.13144
     - 0.0049011
     - 18

The tries below ran ngspice on scratch copies of the run deck that signoff writes, with its start-up file and
more saved vectors. The analysis time is the CPU time that ngspice prints. The first four ran to 4020 ns and give
the figures over halves of 1000 ns, the pacer runs to 3020 ns over halves of 500 ns.

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - Analysis time (s)
     - Iterations
     - current_ua
     - drift_ua
     - code
   * - default tolerance
     - tt
     - 640
     - 34,156
     - 0.16163
     - 0.00440
     - 15, wrong
   * - default tolerance, gear
     - tt
     - 712
     - 37,600
     - 0.15669
     - 0.00535
     - none, the first decision came at 821 ns instead of 471 ns and cal_done did not rise before the sleep
   * - 1e-5, steps up to 5 ns
     - tt
     - 1545
     - 82,509
     - 0.15185
     - 0.00454
     - 16
   * - 1e-5, steps up to 5 ns
     - fast_hot
     - 1466
     - 80,601
     - 0.46995
     - 0.01434
     - 16
   * - 1e-4, steps up to 5 ns
     - tt
     - 799
     - 42,597
     - 0.15992
     - 0.00449
     - 16
   * - 1e-4, steps up to 5 ns
     - fast_hot
     - 866
     - 43,406
     - 0.48855
     - 0.01445
     - 16
   * - 1e-4, 3 GHz pacer
     - tt
     - 976
     - 51,664
     - 0.15425
     - 0.00459
     - 16
   * - 1e-4, 3 GHz pacer
     - fast_hot
     - 944
     - 51,497
     - 0.47833
     - 0.01328
     - 16
   * - 1e-4, 1.5 GHz pacer
     - fast_hot
     - 671
     - 44,701
     - 0.48150
     - 0.01326
     - 16

Over the same halves of 500 ns, the run at 1e-5 gives 0.47712 uA and 0.01347 uA at fast_hot and 0.15412 uA and
0.00457 uA at tt. The larger maximum step alone saved about a tenth of the run time at 1e-5. This deck on the
same scratch copy took 630 s and 40,988 iterations at fast_hot and printed the figures of its sign-off run.
