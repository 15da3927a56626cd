tabard-lna datasheet
====================

tabard-lna is a wideband low-noise amplifier IP for 0.3 to 2.5 GHz on SKY130 (sky130A, 1.8 V devices). A
common-gate stage sets a 50 ohm input match, and a cascoded common-source stage on the same input node senses the
common-gate device's channel noise and cancels it at the output while it adds the signal. A source-follower
combiner drives a 50 ohm load. At power-on a calibration trims the common-gate bias current so that the input
resistance follows an on-chip res_high_po reference, and the code is kept through power-down, so the amplifier
wakes into specification within 200 ns without calibrating again. A low-gain mode for strong blockers, selected by
gain_low, lowers the gain at 1 GHz by 13.3 to 16.3 dB at the same code and raises the input compression point.

Block diagram
-------------

.. code-block:: text

                    vdda            vdda
                     |               |
                    R_cg            R_cs
                     y               z
           vb_cg --| M_cg   vb_cas --| M_cas
                     |               |
    rf_in ---------- x ---C_cs---+--| M_cs
                     |           R_b1 (vb_cs)
         vg_src --| M_src
                     |                    vdda
                   R_deg  z ---C_sf---+--| M_sf
                          R_b3 (vb_sf)     +------ rf_out
                          y ---C_sk---+--| M_sink
                          R_b2 (vb_sink)   |
                                          vss

    M_cg and M_sink are each two parts on their own gate biases (vb_cgh and vb_sink2 for the second parts)

    lna_bias        constant-gm reference, core biases, weak-inversion leg for vb_cg and vb_sf, clamps for
                    power-down and for low gain
    cal_dac         5-bit current DAC on vbp, code[4:0] -> vg_src (I_cg = 20 I_dac)
    cal_replica     copy of M_cg on vg_src at a quarter of its current density, R_ref, hold capacitor
    cal_comparator  StrongARM latch behind two auto-zeroed preamplifier stages
    cal_sar         clock gate, successive-approximation search, two code banks and a select flop, gain mode

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_in
     - in
     - 0.45 to 0.79 V DC inside, AC-coupled
     - 50 ohm RF input, external DC block
   * - rf_out
     - out
     - about 0.5 V DC inside, AC-coupled
     - 50 ohm RF output, external DC block
   * - vdda
     - supply
     - 1.62 to 1.98 V
     - analog supply
   * - vccd
     - supply
     - 1.62 to 1.98 V
     - logic supply, kept on in power-down
   * - vss
     - ground
     - 0 V
     - common ground
   * - clk
     - in
     - vccd CMOS
     - 20 MHz calibration clock, may run in power-down
   * - rst_n
     - in
     - vccd CMOS
     - asynchronous reset, low sets the code to 10000 and clears the stored codes
   * - en
     - in
     - vccd CMOS
     - high runs the amplifier, low is power-down with the code kept
   * - cal_start
     - in
     - vccd CMOS
     - a rising edge while en is high requests a new calibration
   * - gain_low
     - in
     - vccd CMOS
     - high selects low gain; taken 25 to 75 ns after a change, held while a calibration is wanted or running
   * - cal_done
     - out
     - vccd CMOS
     - the code is valid
   * - code0 to code4
     - out
     - vccd CMOS
     - calibrated code, code4 the most significant bit

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supplies vdda and vccd
     - 1.62 to 1.98 V
   * - junction temperature
     - -40 to 85 C
   * - source and load
     - 50 ohm, through 100 pF DC blocks, with 100 fF of pad at each RF pin
   * - calibration clock
     - 20 MHz (50 ns), edges of 1 ns
   * - corners of the figures
     - tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 85 C, high R and C), slow_cold (ss, 1.62 V, -40 C, high R and C),
       fast_hot (ff, 1.98 V, 85 C, low R and C)

Electrical characteristics
--------------------------

Every row of the specification is listed below at each corner with its limit and its margin. lna_core is
extracted from its drawn layout (capacitance only), the other analog blocks are simulated from their schematics
with junction areas, and the logic acts as its RTL in ngspice's d_cosim (the power-down bench runs the synthesised
gate-level netlist on transistors). Stretch rows are printed and gate nothing. The rows of the gain mode (gain_step
to iip3_low_gain) are the project's own.

.. include:: datasheet_results.rst
   :start-after: =======

Typical curves
--------------

Each plot is drawn by `make datasheet-plots` (tools/datasheet_plots.py) from the run named in its lower corner.

.. figure:: datasheet/s21.png

   S21 at the calibrated code at the four corners. The band is shaded.

.. figure:: datasheet/s11.png

   S11 after calibration and at the reset code 10000, at the four corners.

.. figure:: datasheet/noise_figure.png

   Noise figure from .noise at the calibrated code, source at 290 K.

.. figure:: datasheet/stability.png

   Least Edwards-Sinsky mu over the 32 codes against frequency, at -40 and 85 C.

.. figure:: datasheet/wake.png

   Gain at 1 GHz after en rises from a long sleep with the code kept, and its distance from the final gain.

.. figure:: datasheet/calibration.png

   Power-on calibration at tt: reset, the search of five bits and cal_done, with the replica's live node.

.. figure:: datasheet/iip3.png

   Fundamental and third-order products of two tones at 1 and 1.02 GHz, from the model at tt.

Model
-----

model/ is a Python model of the core at one corner and code. Each part of lna_core (every transistor group, the
loads, the coupling capacitors and bias resistors, and the dummies) is simulated alone in a fixture that holds its
nets at their voltages in the amplifier, and so are lna_bias, cal_dac and the idle cal_replica as the load of the
bias nets. The part admittances from 10 MHz to 10 GHz, the drain noise of each transistor and each resistor's 4kT/R,
and the transfer curves of M_cg, M_cs, M_sf and M_sink about their bias are the model's parameters. The model bench
(benches/model.py) makes them at every corner from the netlists that signoff simulates, so the core is the
extracted one, and it calibrates first with the same transient as the lna bench.

The model gives S-parameters from Kirchhoff's current law at the core's nodes, the noise figure from the noise
currents, the match error left by the calibration (half a code of input resistance, plus three sigmas of the
comparator offset that the specification allows, referred to the input through the replica's step current), the
wake time from the bias nets' and coupling networks' time constants, and IIP3 from a Volterra series of the
devices' gm, gm2 and gm3. model.lna.first_order gives the closed-form input resistance, path gains and
cancelling condition. The row model_s21 holds the model's S21 at 1 GHz to the transistors' within 0.5 dB.

The model bench in the run named by the results table gave, at the code calibrated in high gain at each corner,
in high gain and, for the rows so marked, in low gain:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
   * - code
     - 11
     - 13
     - 12
     - 11
   * - S21 at 1 GHz, model (dB)
     - 13.909
     - 13.992
     - 13.276
     - 13.634
   * - S21 at 1 GHz, transistors (dB)
     - 13.909
     - 13.992
     - 13.276
     - 13.634
   * - model_s21, difference (dB)
     - 4.6e-6
     - 4.9e-6
     - 4.3e-6
     - 6.5e-6
   * - S11 at 1 GHz, model / transistors (dB)
     - -15.09 / -15.09
     - -13.56 / -13.56
     - -14.73 / -14.73
     - -15.25 / -15.25
   * - NF at 1 GHz, model / transistors (dB)
     - 3.56 / 3.57
     - 4.15 / 4.16
     - 3.00 / 3.01
     - 4.02 / 4.03
   * - S21 at 1 GHz, first-order terms (dB)
     - 15.43
     - 15.76
     - 15.19
     - 14.69
   * - cancelling condition, first order (1 is exact)
     - 0.91
     - 0.80
     - 0.84
     - 0.87
   * - common-gate noise left at the output, 1 GHz (dB)
     - -18.4
     - -14.7
     - -15.4
     - -19.6
   * - capacitance at y, 1 GHz (fF)
     - 299
     - 305
     - 300
     - 299
   * - pole at y (GHz)
     - 2.14
     - 1.81
     - 1.90
     - 2.47
   * - input resistance step of one code (ohm)
     - 0.60
     - 0.44
     - 0.73
     - 0.43
   * - match error left by the calibration (ohm)
     - 1.39
     - 1.36
     - 1.81
     - 1.06
   * - wake, model / wake bench (ns)
     - 88 / 112
     - 93 / 151
     - 116 / 156
     - 65 / 89
   * - IIP3 at 1 GHz, model (dBm)
     - -7.3
     - -6.9
     - -9.3
     - -3.9
   * - low gain: S21 at 1 GHz, model / transistors (dB)
     - -1.302 / -1.302
     - -1.337 / -1.337
     - -0.033 / -0.033
     - -2.704 / -2.704
   * - low gain: model_s21_low_gain, difference (dB)
     - 7.9e-5
     - 7.0e-5
     - 5.6e-5
     - 1.2e-4
   * - low gain: NF at 1 GHz, model / transistors (dB)
     - 9.65 / 9.78
     - 10.76 / 10.83
     - 7.98 / 8.08
     - 11.04 / 11.21
   * - low gain: IIP3 at 1 GHz, model (dBm)
     - -0.5
     - -0.8
     - -6.4
     - 3.2


The model and the transistors agree on S21 within 1e-5 dB in high gain and 2e-4 dB in low gain, because the parts
combine linearly at one bias and every part is measured with its own capacitance, so what is left is numerical. The
noise figures differ by 0.02 dB or less in high gain and by 0.07 to 0.18 dB in low gain, and the model leaves out
the noise of the bias blocks, of which the weak-inversion source of vb_cg is the largest; in low gain the noise of
M_cg's half is no longer cancelled, so that source's share is larger. The first-order terms, without capacitance and
without the bias nets, read 1.1 to 1.9 dB high. The capacitance and pole at y come from the driving-point
admittance of y at 1 GHz. The wake model follows only the coupling networks and the bias nets' own time constants,
so it misses the start-up of the reference in lna_bias and reads 24 to 58 ns short of the wake bench.

The intercept was compared once with two tones at 1.00 and 1.02 GHz on the transistors at tt, in both gain
modes at the code calibrated in high gain, with `make iip3-check` (benches/two_tone.py, run on 2026-12-25 on the
working copy of commit 3ce6c60, whose netlists are those of the run above):

.. list-table::
   :header-rows: 1

   * - Mode
     - Source power a tone
     - Fundamental out
     - Third-order product out
     - IIP3
   * - high
     - -24 dBm
     - -10.66 dBm
     - -44.01 dBm
     - -7.32 dBm
   * -
     - -18 dBm
     - -5.85 dBm
     - -29.74 dBm
     - -6.06 dBm
   * -
     - model, Volterra series
     -
     -
     - -7.32 dBm
   * - low
     - -24 dBm
     - -25.40 dBm
     - -74.33 dBm
     - 0.47 dBm
   * -
     - -18 dBm
     - -19.81 dBm
     - -53.08 dBm
     - -1.37 dBm
   * -
     - model, Volterra series
     -
     -
     - -0.53 dBm

The two tones at -24 and -18 dBm a tone lie above the range where the third-order product grows by 3 dB per dB: in
high gain it grows by 14.3 dB between them, and at -18 dBm the fundamental has begun to compress. So they do not
confirm the model's intercepts, and the nearness of the two figures at -24 dBm in high gain is no check of the
intercept. The model takes the devices' transfer curves at their DC bias and leaves out the distortion of the
output conductances and of the bias blocks, so its intercepts can read high. The same caution covers the low-gain
intercepts, where the product grows faster than third order as M_cg's half and M_sink's 8 fingers near their
limits. The model gives -7.3 dBm at tt in high gain and -9.3 dBm at slow_cold. Its intercepts rise by 5 to 8 dB in
low gain, and the compression point, which the series cannot see, rises by 5.1 dB at tt (gain_mode bench).

Calibration logic
-----------------

cal_sar is synthesisable SystemVerilog. A calibration runs whenever en is high and no valid code is held, so it
follows reset whether en rises later or is already high, and a rising edge of cal_start while en is high requests
a new one. The search tries each bit from code4 down, in four clock phases: the replica tracks its reference, the
sink current steps, the comparator is clocked, and the bit is kept or cleared. The result is built in the spare
code bank and committed by one select flop, so a low level of en at any time, even at the commit edge, leaves
either the previous or the new code, marked valid. A calibration takes 26.4 cycles of the 20 MHz clock from the
release of rst_n (1.32 us). The gain mode register is described under gain modes below. Its pin passes one flop on
the falling clock edge before the register, which leaves half a cycle for a metastable sample to resolve, and the
register drives only the analog bias.

The logic bench (benches/logic.py) runs the same self-checking testbench in Icarus Verilog and in Verilator: all
32 target codes, cal_start while busy, en falling at offsets around the commit edge, en glitches during each bit,
the clock stopped high and low, reset while calibrating, and gain_low changing at 57 points of a search (settle,
each phase of each bit, the final cycles and around the commit edge), while idle, in sleep and at reset. Its model
of the replica moves the balance by six codes if the mode changes during a search, so logic that let it change
would end on a wrong code. A reset test in Icarus fails on any unknown output.
The flow bench (benches/flow.py) takes cal_sar through the stock OpenROAD flow on sky130_fd_sc_hd and times the
routed block at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate. The routed netlist, resimulated once in the lna
bench at tt, found the same code as the RTL (routed logic note).

The flow bench in the same run gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v60
     - ff_n40C_1v95
   * - worst setup slack (ns)
     - 6.171
     - 7.433
   * - worst hold slack (ns)
     - 0.330
     - 0.160
   * - routing and antenna violations
     - 0
     - 0

Synthesis gives 177 cells, which the flow places on a die of 72.5 by 72.5 um. The logic bench ran 4708 checks in
each simulator with no failure, and the reset test found no unknown output.

Layout
------

.. figure:: lna_core_layout.png

   lna_core as drawn by layout/lna_core.py (`make layout-png`). It is DRC clean and LVS matched in
   `signoff run signoff/lna_core.toml`.

Power-down and wake
-------------------

Hold rst_n low until both vccd and vdda are within their range, with en low or high. If vdda reaches its range
after rst_n is released, request a calibration with cal_start once it has. At the release of rst_n the code is
10000 and a calibration starts once en is high. cal_done rises when the code is valid. en low powers the amplifier
down with the clamps of lna_bias and keeps the code in cal_sar, which draws only leakage while the clock runs. en
high wakes the amplifier, which is within 1 dB of its final gain in 200 ns or less at every corner without
calibrating again. A new calibration is requested by a rising edge of cal_start while en is high, and rst_n low
clears the stored codes.

Gain modes
----------

gain_low high selects low gain, which is meant for strong blockers. cal_sar samples the pin on the falling edge
of its clock and loads its mode register on the next rising edge, so the analog follows a change 25 to 75 ns
later. The mode holds while a calibration is wanted or running, and a change then is applied at the first clock
edge after cal_done, because the supply step of a mode change (about 7 mA) would move the replica by more than one
code during a comparison. rst_n resets the mode to high gain, so the power-on calibration always runs in high gain,
and the code found there serves both modes. In power-down the mode is kept and the pin is ignored; it is taken
within two clock edges of the wake, after the amplifier has woken in the mode it had.

In low gain lna_bias turns three groups of devices off through their own gate biases, with no switch in the signal
path: the common-source path (vb_cs and vb_cas at vss), the half of M_cg on vb_cgh, and the 24 fingers of M_sink
on vb_sink2. The replicas raise vb_cg, so that x keeps its level while the other half of M_cg carries all of I_cg,
and vb_sink, so that the remaining 8 fingers of M_sink carry 4.4 mA. The input resistance at 1 GHz rises from
45 to 53 ohm to 62 to 72 ohm while the capacitance of M_cs leaves x, so S11 stays at -8.75 dB or less at the
calibrated code (-10.1 dB at tt). On a schematic core at tt the gain fell by 5.4 dB with the common-source path
off, by 1.3 dB more with half of M_cg off, and by 8.5 dB more with 24 of M_sink's fingers off. M_cg's half and
M_sink's 8 fingers both run at a larger V_ov than in high gain, which widens the linear range of the two places
where low gain compresses. The noise is no longer cancelled, so the noise figure in low gain is 9.5 to 12.9 dB at
its greatest over the band. The gain step note records the attempts behind these choices.

.. include:: datasheet_modes.rst
   :start-after: Do not edit.

.. figure:: datasheet/gain_modes.png

   S21 and noise figure in both modes at the code calibrated in high gain, at the four corners (gain_mode bench of
   the run named by the results table).

.. figure:: datasheet/gain_switch.png

   Gain at 1 GHz after each edge of gain_low, with the logic acting and each edge 2 ns after a falling clock edge,
   the latest phase that cal_sar allows (gain_switch bench of the run named by the results table).

Rows not met and known limitations
----------------------------------

One row of the specification is not met. It has three or more recorded attempts and is printed as unmet with its
best figure by every sign-off run:

- Comparator offset (row comparator_offset): the offset sigma over 20 samples is 0.141 mV at fast_hot against
  0.13 mV (0.089 mV at tt). The attempts are in the comparator offset note. The calibrated codes of the mismatch
  run stay within 9 to 16, and every one of the 80 samples meets the S11 limit.

Two of the gain mode's rows are not met, each at some corners, with the variants tried in the gain step note:

- Gain step (row gain_step): 16.34 dB at fast_hot against 10 to 16 dB (13.31 to 15.33 dB at the other corners).
  Low passives lower R_cg, which the common-source path makes up for in high gain but not in low gain.
- Low-gain compression (row p1db_low_gain): the input compression point rises by 4.0 dB at slow_hot and 1.5 dB at
  slow_cold against at least 5 dB (5.1 dB at tt, 6.3 dB at fast_hot). At slow_cold high gain compresses earliest
  of the corners (about -18 dBm), and in low gain M_cg's half and M_sink's 8 fingers compress together.

The noise figure row is met at every corner, with 4.92 dB at slow_hot, the worst (noise figure note). Two stretch
rows are missed: nf_1g (3.57 dB at 1 GHz at tt against 3.5 dB) and iip3 (-9.3 dBm from the model at slow_cold
against -8 dBm, with -7.3 dBm at tt), which the lvt combiner of the noise-figure redesign traded for gain and noise.
The power row is a typical figure, 24.84 mW at tt with the two bias legs of the gain mode (0.36 mW). Over the 20
mismatch samples at tt the power spreads from 22.1 to 26.8 mW, from the two-finger replica of M_cs (finding N7 of
the design review). The s21 and nf rows hold the nominal design. Over the mismatch samples of the same run the
least S21 spreads from 9.35 to 11.05 dB at slow_cold, with three samples of 20 under 10 dB, and the greatest noise
figure is above 5 dB in three samples of 20 at slow_hot, at up to 5.07 dB (finding N11). Before the gain mode the
same figures were 9.58 dB and 5.02 dB. The halves of M_cg and M_sink now take their biases from legs of their own,
which may add to the spread; that was not run on its own.

Beyond the specification's corners, the crossings of its ranges were run once in high gain on commit 51c17e5
(`make crossings`, doc/crossings.rst). The calibration ends at codes 10 to 21, every core device and bias source is
saturated (the least margin is 3.6 mV, the vb_cg source at ss with low passives, 1.62 V and 85 C), the greatest
noise figure is 4.96 dB at that crossing, and S11 is -9.23 dB or less. The gain mode's benches were not run at the
crossings. The codes that the calibration finds lie within 0.09 dB of S11 of the codes of least
S11 at the four corners, in high gain on commit 51c17e5 (`make s11-sweep`, doc/s11_sweep.rst); at fast_hot S11 is
flat within 0.15 dB from code 2 to code 13. The comparator's first stage is a 20 um2
pfet_01v8_lvt pair that stores its offset, where the architecture's block table asks for 50 um2 or more a device
(change C2 of the design review).
