Comparator offset storage
=========================

cal_comparator is a StrongARM latch behind two static preamplifier stages on pfet_01v8_lvt pairs. While clk is
low each stage is closed in unity gain and stores its offset on its input capacitors. Both plates of the first
stage's capacitors sit on inp (held) then, and after clk rises the stages stop zeroing one after the other, the
inn plate moves to inn (live), and the latch fires. The sequence is made inside the block from clk with poly and
MIM delays, about 2 ns a step and 14 ns before firing at tt. The stages draw current only while en (rep_en) is
high.

Several versions failed in the comparator bench (`signoff sim signoff/tabard_lna.toml comparator`) before this one.

First stage with a resistive tail
---------------------------------

The replica steps held by about 36 mV 25 ns before clk rises. The step kicks both first-stage gates through the
input capacitors, and with a resistive tail the common mode settled through the 25 kohm loads, about 20 ns. The
gates then pulled held, which floats, by 1.3 mV after the step. The first stage now has no tail, so the common
mode settles at gm, and the second stage keeps a resistive tail to reject the first stage's common mode.

One plate wired to held
-----------------------

With the inp plate wired to held and the inn plate reaching held through the hold switch, the step reached the
two gates at different times. The difference decayed at the zeroing loop's pace and stayed as an offset of
0.69 mV at tt. The inp plate now reaches held through an always-on copy of the hold switch.

Zeroing switches at slow_cold
-----------------------------

The first stage's drains sit at 0.9 V at slow_cold. A standard pfet switch there was near cut-off, the zeroing
loop had not settled after 150 ns, and the cycles disagreed by 1.2 mV. The switches are now lvt transmission
gates.

Switch charge on held
---------------------

When the first stage stops zeroing, its switches' channel charge lands on both gates and, through both
capacitors, on held. At fast_hot this moved held by 0.18 mV after clk rose, which is an offset. Half-size dummies,
clocked a gate later than the switches, take most of it back. The offset of -0.109 mV left at slow_cold (below)
was first put down to the residue of this charge; the section on the zeroing loop's settling shows that it came
from the loop's current through the reference resistance instead.

Bench pedestal
--------------

The bench gives live minus held as measured 1 ns before clk rises, per cycle, because the replica's switch leaves
a pedestal of about -4 mV that differs slightly between the first cycle and later ones.

Results
-------

From `signoff sim signoff/tabard_lna.toml comparator` on the schematic, live minus held at -0.1 and +0.1 mV:

========== ============== ================ ==================
Corner     Offset (mV)    Decision (ns)    Decision, 0.35 V
========== ============== ================ ==================
tt         -0.002         17.6             17.7
slow_hot   -0.049         23.9             23.9
slow_cold  -0.109         wrong at 0.1 mV  wrong at 0.1 mV
fast_hot   +0.030         13.0             13.0
========== ============== ================ ==================

The offset over 20 mismatch samples (`--samples 20`) has a sigma of 0.103 mV and a mean of -0.003 mV at tt, and
a sigma of 0.182 mV at fast_hot, which misses the 0.13 mV of the row comparator_offset. In the samples beyond 0.2 mV, the second stage's drains carried about 7 mV at the moment the latch fired,
so the latch's own offset, divided by a gain of about 30 from the input to the latch, sets the spread. At
fast_hot the stages' gain is lower still. More gain ahead of the latch, or a latch with a larger input pair, is the
next step; a first try with a 50 kohm second stage and an 8 um2 latch pair settled too slowly and decided wrong at
slow_hot and slow_cold.

At the crossings (`--corner slow_cold --at vdd=1.98` and `--corner fast_hot --at vdd=1.62`) both decisions were
right, in 20.2 ns and 15.3 ns, with offsets of -0.040 and +0.053 mV. A scratch transient of the comparator alone
with en and clk low at fast_hot drew 0.48 nA from vdda.

In the amplifier (`signoff sim signoff/tabard_lna.toml lna --corner tt,slow_cold --samples 0`, with the first
article's core) the search took 26.4 cycles and ended at code 3 at tt and code 4 at slow_cold, against 9 and 8 with
the double-tail comparator. The new comparator loads held less while the replica steps, so held moves by more of
the step and the balance lies at a lower code. R_ref was set again for this comparator on the drawn core (239 ohm,
see the note on the calibration target), where the search ends at code 11 at tt.

Later attempts
--------------

Three further versions were built on the drawn core and run in the comparator bench
(`signoff sim signoff/tabard_lna.toml comparator --corner CORNER --samples 0`, and `--samples 20` at tt and
fast_hot). None of them is kept.

1. Both plates zeroed on live, so that the first stage's switch charge flows into the driven node, with plate
   switches of 3.36 um and first-stage zeroing switches four times as wide so that the plates settle on live
   within 25 ns. Every corner then decided right at 0.1 mV (offsets +0.024 to +0.068 mV, 28.6 ns at slow_cold),
   but the sigma at fast_hot rose to 0.266 mV. Only the inp plate moved at compare, and the step that its switch
   left reached one gate alone.
2. A third zeroed stage ahead of the latch, a copy of the second, with the inn plate moved between two identical
   switches on live so that the plate step reaches both gates in common mode. The gain from the first stage's
   gates to the latch at firing rose to about 150 at fast_hot. Every corner decided right (offsets +0.021 to
   +0.050 mV, 28.2 ns at slow_cold), but the sigma was 0.140 mV at tt and 0.174 mV at fast_hot. In a scratch
   transient of sample 4 at fast_hot, the charge mismatch of the wider first-stage switches stepped the gate
   difference by 0.17 mV when the first stage stopped zeroing, and the first stage's drains settle onto the
   second stage's 1 pF through 25 kohm in about 25 ns, while the second stage stops zeroing 1.6 ns later. Nearly
   all of the step therefore reached the latch.
3. The same with a second-stage capacitor of 0.25 pF behind a first delay three times as long. On sample 4 the
   offset fell only from +0.326 to +0.263 mV.

In the amplifier the second version moved the calibration far from the balance that R_ref was set for.
`signoff sim signoff/tabard_lna.toml lna --corner tt,slow_hot,slow_cold,fast_hot --samples 0` with it ended at
codes 3, 4, 3 and 7, against 11, 13, 9 and 22 with the two-stage version, and S11 missed its row at slow_hot
(-7.62 dB) and slow_cold (-7.89 dB). The shift is largest at fast_hot, where the input resistance changes least
with the code, so no single R_ref brings all four corners back inside the S11 row.

The two-stage version stays. The row comparator_offset is open with 0.182 mV at fast_hot, set by the latch's
offset over the small gain ahead of it, and comparator_decide with the wrong decision at slow_cold, then put down
to the residue of the first stage's switch charge on held (the zeroing loop's settling, as found later). A first stage whose drains settle within the first delay
step, so that the second stage stores the first stage's switch step, is the next change to try, and R_ref has
to be set again with whichever version is kept.

Offset storage ahead of the latch
---------------------------------

Before this attempt the two terms of the spread at fast_hot were measured on the two-stage version. In each of
the 20 samples of `signoff sim signoff/tabard_lna.toml comparator --corner fast_hot --samples 20`, the second
stage's drain difference was read at the fire edge with live minus held at 0 and 0.1 mV. The gain from the input
to the drains was 26.8 (sigma 0.7). Referred to the input, the latch's threshold had a sigma of 0.209 mV and the
drain difference at zero input a sigma of 0.119 mV. A 5 mV gate offset on one latch input device, with no
mismatch, moved the offset by 0.244 mV, so the latch sees an effective gain of 20.5. The same offset on one
cross-coupled pfet moved it by 0.020 mV and on one cross-coupled nfet by 0.012 mV. On one second-stage input
device it moved the offset by 0.151 mV, because the unity-gain zeroing leaves the second stage's own offset at its
drains. The latch's input pair (4 um2) and the second stage's input pair therefore set the spread.

A pre-latch stage was added behind the second stage, a pfet_01v8_lvt pair of 8/0.5 um on a 15.5 kohm tail into
20 kohm loads, coupled to the latch's input pair through 0.5 pF capacitors whose latch side was held at vss by
small nfets until the second stage stopped zeroing. With no mismatch at fast_hot the latch's input device then
moved the offset by 0.083 mV for 5 mV (an effective gain of 60) and the second stage's input device by 0.032 mV.
The stage's gain was 2.3. A first version with 8/0.35 um devices and 30 kohm loads sat close to triode and gained
only 1.75.

The same run with 20 samples gave a sigma of 0.178 mV at fast_hot, and no better than before. The offset
without mismatch rose from +0.030 to +0.084 mV at vcm 0.6 V, and the decision took 12.5 ns. With the latch's gates
held at vss, its input pair runs at a large overdrive and the cross-coupled pfets' mismatch reaches the decision
far more strongly. A 5 mV offset on one of them now moved the offset by 0.037 mV, 0.46 times as much as on the
input device, against 0.08 times before. In sample 3 (+0.384 mV) the latch needed about 17 mV at its gates.
The storage also makes the drift of the second stage's drains after it stops zeroing, 2.3 mV at fast_hot without
mismatch, a systematic offset. The version was not kept.

Holding the latch's gates at a reference near the second stage's drain level, so that the input pair keeps its
present overdrive, and larger cross-coupled pfets are the next changes to try with this storage.

Zeroing loop settling at slow_cold
----------------------------------

The offset at slow_cold did not come from the switch charge. In a scratch transient of the bench's first cycle
with no replica step, the first stage's switches moved held by only -3.6 uV at slow_cold between 1 ns before clk
rose and the latch firing. With the replica step 25 ns before clk, held moved by -111 uV over the same span. At
ss, -40 C the zeroing loop settles with a time constant of about 10 ns, because the drains sit at 0.88 V, where
both halves of the transmission gate suffer body effect. When clk rose the loop still drew about 0.6 uA through
the input capacitors and held, and that current dropped 0.13 mV across the replica's 225 ohm reference
resistance. Held stepped down by the drop when the first stage stopped zeroing. The offset is therefore set by
how far the loop has settled when clk rises, and it grows when the replica step comes later.

The attempts below were judged first by held's change in that scratch transient (vcm 0.6 unless given), which
tracked the bench's offset within about 15 uV, and the kept one by the comparator bench.

1. Wider zeroing pfets with half-size dummies. At 2 um held moved by +1.7 uV at tt, -25 uV at slow_hot, -64 uV at
   slow_cold and +78 uV at fast_hot, and at 3 um by +37, +2, -46 and +157 uV. The loop settled faster, but the
   dummies took back less than the wider pfets left on the gates, so the residue grew at tt and fast_hot.
   Clocking the dummies two and three gates after the switches changed held by less than 2 uV, so the residue is
   set by how the pfet's charge divides, not by the dummies' timing.
2. Each zeroing pfet and its dummy in an n-well tied to its gate node, at the old widths. Without body effect the
   pfet conducts more at the low end, and the drift of held in the 5 ns before clk at slow_cold fell from 139 to
   84 uV. Held moved by +4 and +22 uV at tt (vcm 0.35 and 0.6), -28 and -19 uV at slow_hot, -17 and -12 uV at
   slow_cold, and +1 and +45 uV at fast_hot, where the pfet's charge left on the gates was now too large.
3. The wells of the second attempt with zeroing nfets of 1.68 um and their half-size dummies of 0.84 um. The
   wider nfets speed the loop further and put back electrons, which cancels the pfet residue at fast_hot. Held
   moved by -38 to +19 uV over the four corners and both common modes in the scratch transient, and this version
   is kept.

The wells add only their junction to the substrate to each gate node. A scratch transient of the comparator
alone at ff, 1.98 V, 85 C with en and clk low drew 0.67 nA from vdda.

From `signoff sim signoff/tabard_lna.toml comparator --corner tt,slow_hot,slow_cold,fast_hot --samples 0` on the
schematic:

========== ============= ============= =============== ===============
Corner     Offset 0.6 V  Offset 0.35 V Decision 0.6 V  Decision 0.35 V
           (mV)          (mV)          (ns)            (ns)
========== ============= ============= =============== ===============
tt         +0.024        +0.001        17.7            17.7
slow_hot   -0.013        -0.023        23.8            23.8
slow_cold  -0.009        -0.009        28.9            28.9
fast_hot   +0.035        -0.015        13.0            13.0
========== ============= ============= =============== ===============

Every decision at 0.1 mV was right, so the row comparator_decide is met at all four corners.

Over 20 mismatch samples (`--corner tt,fast_hot --samples 20 --at vcm=0.6`) the offset has a sigma of 0.108 mV
and a mean of +0.026 mV at tt, and a sigma of 0.173 mV and a mean of +0.064 mV at fast_hot, against 0.103 and
0.182 mV before. The row comparator_offset stays open at fast_hot, where the latch's offset sets the spread.

The load on held is nearly unchanged. In the scratch transient with the replica step 45 ns before clk, held
settled 1.6 uV lower at tt and 31 uV lower at slow_cold than with the old switches, out of a 36 mV step. Part of
the difference at slow_cold is the old loop's settling that was still left after 45 ns.

Latch input pair of 16 um2
--------------------------

With the zeroing loop settled, the latch's input pair (pfet_01v8, 8/0.5 um, 4 um2) and the second stage's offset
left at its drains were the two terms of the spread at fast_hot, 0.209 and 0.119 mV referred to the input
(section on offset storage ahead of the latch). Quadrupling the latch pair's area halves the first term. Each
version below was run in `signoff sim signoff/tabard_lna.toml comparator --corner fast_hot --samples 20` and,
where it decided right, at tt with 20 samples and at the four corners with `--samples 0`.

1. Latch pair of 16/1 um (16 um2, four fingers) with the zeroing switches of the old version: a sigma of
   0.161 mV at fast_hot.
2. The same pair with the zeroing switches of the section above (wells on the gate nodes, 1.68 um nfets): a
   sigma of 0.151 mV at fast_hot and 0.091 mV at tt. This version is kept.
3. Latch pair of 32 um2: a sigma of 0.149 mV at fast_hot and 0.090 mV at tt, but at fast_hot with vcm 0.6 V the
   decision at 0.1 mV was wrong without mismatch. Its cause was not looked into; the version was not kept.
4. The kept pair with second-stage loads of 40 kohm instead of 25 kohm, for more gain ahead of the latch: every
   decision was wrong. At the same current the drains would sit 0.33 V higher (0.88 V at tt, by Ohm's law),
   leaving the latch's pfet input pair little overdrive; the failing decisions were not traced further.

From `signoff sim signoff/tabard_lna.toml comparator --corner CORNER --samples 0`, one corner a run, with the
kept version:

========== ============= ============= =============== ===============
Corner     Offset 0.6 V  Offset 0.35 V Decision 0.6 V  Decision 0.35 V
           (mV)          (mV)          (ns)            (ns)
========== ============= ============= =============== ===============
tt         +0.031        +0.008        19.6            19.6
slow_hot   -0.010        -0.019        26.3            26.3
slow_cold  -0.006        -0.007        32.8            32.8
fast_hot   +0.053        +0.003        14.2            14.2
========== ============= ============= =============== ===============

Every decision at 0.1 mV was right, so the row comparator_decide is met at all four corners. The decision is
1.2 to 3.9 ns slower than with the 4 um2 pair. The row comparator_offset stays open at fast_hot with 0.151 mV:
with the latch's term halved, the second stage's offset over the gain of about 27 ahead of it is now the larger
term. Raising the second stage's gain with its loads lifts its drains towards the latch's pfet threshold
(attempt 4), and a larger second-stage pair loads the first stage through the 1 pF coupling capacitors.

In the amplifier (`signoff sim signoff/tabard_lna.toml lna --corner CORNER --samples 0`, one corner a run, with the
replica at a quarter of M_cg's current density) the search ended at codes 16, 20, 18 and 16 at tt, slow_hot,
slow_cold and fast_hot, the same codes as with the old comparator. In the held-code sweep of `make s11-sweep`
(doc/s11_sweep.rst) these codes are within 0.11 dB of the least S11 of each corner, and at slow_hot, the corner
of the worst S11, the code found is the code of least S11.

Second-stage loads and output storage
-------------------------------------

With the latch pair at 16 um2, the second stage's offset left at its drains and the latch's own offset set the
spread at fast_hot. The versions below were each run on a copy of the project in
`signoff sim signoff/tabard_lna.toml comparator --corner fast_hot --samples 20`, and the ones that decided right
there at the other corners with `--samples 0`. Sigmas are of 20 samples at fast_hot, against 0.151 mV for the
version before.

1. Cross-coupled latch devices at four times the area (pfet 4/0.5 um, nfet 2/0.5 um): a sigma of 0.148 mV, and the
   decision at fast_hot slowed to 15.0 ns.
2. Second-stage loads xload2_p and xload2_n at four times the area, res_high_po 1.41/106 um instead of 0.69/53 um
   (24.1 kohm against 24.9 kohm in an ngspice operating point): a sigma of 0.141 mV, with the decision at fast_hot
   in 14.0 ns. This version is kept.
3. Offset storage at the second stage's output: 1 pF capacitors into the latch's gates, which nfet clamps held
   during zeroing at a 70/30 kohm divider from supply2 decoupled by 0.5 pF. The sigma rose to 0.189 mV with a mean
   of 0.160 mV, and without mismatch the offsets were +0.017 and +0.071 mV. The latch input pair's kickback at
   firing lands on the floating gates and recovers through 1 pF and the 25 kohm loads, about 27 ns instead of
   about 2.5 ns, so the latch decides with less overdrive. This cause comes from the time constants; it was not
   simulated on its own.
4. The third version with 50 kohm loads and a 34 kohm tail: a systematic offset of 0.12 to 0.17 mV and wrong
   decisions.
5. The first and second versions together with a second-stage pair of 80/0.5 um in eight fingers: a sigma of
   0.140 mV, but wrong at vcm 0.35 V.
6. The first and second versions together: a sigma of 0.138 mV, but the decision at slow_cold took 35.8 ns
   against the row comparator_decide's 40 ns, and the decision margin was not worth 3 uV of sigma.

With the kept version, `signoff sim signoff/tabard_lna.toml comparator --corner CORNER --samples 0`, one corner a
run:

========== ============= ============= ===============
Corner     Offset 0.6 V  Offset 0.35 V Decision
           (mV)          (mV)          (ns)
========== ============= ============= ===============
tt         +0.037        +0.014        19.4
slow_hot   -0.004        -0.013        26.1
slow_cold  -0.007        -0.007        32.5
fast_hot   +0.062        +0.012        14.0
========== ============= ============= ===============

The row comparator_offset stays open at fast_hot. The sign-off run's figures are in the README.
