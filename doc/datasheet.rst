tabard-lna datasheet
====================

tabard-lna is a wideband low-noise amplifier IP for 0.3 to 2.5 GHz on SKY130 (sky130A, 1.8 V devices). A
common-gate stage sets a 50 ohm input match, and a cascoded common-source stage on the same input node senses the
common-gate device's channel noise and cancels it at the output while it adds the signal. A source-follower
combiner drives a 50 ohm load. At power-on a calibration trims the common-gate bias current so that the input
resistance follows an on-chip res_high_po reference, and the code is kept through power-down, so the amplifier
wakes into specification within 200 ns without calibrating again.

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

    lna_bias        constant-gm reference, core biases, power-down clamps
    cal_dac         5-bit current DAC on vbp, code[4:0] -> vg_src (I_cg = 20 I_dac)
    cal_replica     copy of M_cg on vg_src at a quarter of its current density, R_ref, hold capacitor
    cal_comparator  StrongARM latch behind two auto-zeroed preamplifier stages
    cal_sar         clock gate, successive-approximation search, two code banks and a select flop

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
     - 0.65 to 0.91 V DC inside, AC-coupled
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
gate-level netlist on transistors). Stretch rows are printed and gate nothing.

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

The model bench in the run named by the results table gave, at the calibrated code of each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
   * - code
     - 16
     - 20
     - 18
     - 16
   * - S21 at 1 GHz, model (dB)
     - 14.144
     - 14.203
     - 13.193
     - 13.926
   * - S21 at 1 GHz, transistors (dB)
     - 14.144
     - 14.203
     - 13.193
     - 13.926
   * - model_s21, difference (dB)
     - 8.1e-6
     - 1.3e-5
     - 1.5e-5
     - 3.3e-6
   * - S11 at 1 GHz, model / transistors (dB)
     - -13.79 / -13.79
     - -12.01 / -12.01
     - -13.85 / -13.85
     - -13.38 / -13.38
   * - NF at 1 GHz, model / transistors (dB)
     - 3.90 / 3.90
     - 4.42 / 4.43
     - 3.39 / 3.39
     - 4.35 / 4.36
   * - S21 at 1 GHz, first-order terms (dB)
     - 15.36
     - 15.78
     - 14.94
     - 14.53
   * - cancelling condition, first order (1 is exact)
     - 0.87
     - 0.78
     - 0.78
     - 0.93
   * - common-gate noise left at the output, 1 GHz (dB)
     - -23.3
     - -17.1
     - -17.4
     - -26.8
   * - input resistance step of one code (ohm)
     - 0.37
     - 0.11
     - 0.55
     - 0.06
   * - match error left by the calibration (ohm)
     - 1.21
     - 1.18
     - 1.54
     - 0.89
   * - wake, model / wake bench (ns)
     - 72 / 77
     - 78 / 135
     - 102 / 152
     - 46 / 53
   * - IIP3 at 1 GHz, model (dBm)
     - -3.6
     - -3.8
     - -5.3
     - -1.0

The model and the transistors agree on S21 within 2e-5 dB, because the parts combine linearly at one bias and
every part is measured with its own capacitance, so what is left is numerical. The noise figures differ by
0.01 dB or less, and the model leaves out the noise of the bias blocks. The first-order terms, without
capacitance and without the bias nets, read 0.6 to 1.8 dB high. The wake model follows only the
coupling networks and the bias nets' own time constants, so it misses the start-up of the reference in lna_bias
and reads 5 to 57 ns short of the wake bench.

The intercept was checked once against two tones at 1.00 and 1.02 GHz on the transistors at tt, at the
calibrated code, with `make iip3-check` (benches/two_tone.py, run on 2026-12-25 on the design of the run above):

.. list-table::
   :header-rows: 1

   * - Source power a tone
     - Fundamental out
     - Third-order product out
     - IIP3
   * - -24 dBm
     - -10.16 dBm
     - -48.78 dBm
     - -4.69 dBm
   * - -18 dBm
     - -4.95 dBm
     - -31.97 dBm
     - -4.49 dBm
   * - model, Volterra series
     -
     -
     - -3.64 dBm

The model reads about 1 dB above the two-tone figure. It takes the devices' transfer curves at their DC bias and
leaves out the distortion of the output conductances and of the bias blocks. Both meet the stretch goal of -8 dBm.

Calibration logic
-----------------

cal_sar is synthesisable SystemVerilog. A calibration runs whenever en is high and no valid code is held, so it
follows reset whether en rises later or is already high, and a rising edge of cal_start while en is high requests
a new one. The search tries each bit from code4 down, in four clock phases: the replica tracks its reference, the
sink current steps, the comparator is clocked, and the bit is kept or cleared. The result is built in the spare
code bank and committed by one select flop, so a low level of en at any time, even at the commit edge, leaves
either the previous or the new code, marked valid. A calibration takes 26.4 cycles of the 20 MHz clock from the
release of rst_n (1.32 us).

The logic bench (benches/logic.py) runs the same self-checking testbench in Icarus Verilog and in Verilator: all
32 target codes, cal_start while busy, en falling at offsets around the commit edge, en glitches during each bit,
the clock stopped high and low, and reset while calibrating. A reset test in Icarus fails on any unknown output.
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
     - 5.961
     - 7.378
   * - worst hold slack (ns)
     - 0.253
     - 0.137
   * - routing and antenna violations
     - 0
     - 0

The block has 186 cells besides taps and fill on a die of 70.4 by 70.4 um. The logic bench ran 2999 checks in
each simulator with no failure, and the reset test found no unknown output.

Layout
------

.. figure:: lna_core_layout.png

   lna_core as drawn by layout/lna_core.py (`make layout-png`). It is DRC clean and LVS matched in
   `signoff run signoff/lna_core.toml`.

Power-down and wake
-------------------

Hold rst_n low until vccd is up, with en low or high. At the release of rst_n the code is 10000 and a calibration
starts once en is high. cal_done rises when the code is valid. en low powers the amplifier down with the clamps of
lna_bias and keeps the code in cal_sar, which draws only leakage while the clock runs. en high wakes the amplifier,
which is within 1 dB of its final gain in 200 ns or less at every corner without calibrating again. A new
calibration is requested by a rising edge of cal_start while en is high, and rst_n low clears the stored codes.

Rows not met and known limitations
----------------------------------

Two rows of the specification are not met. Each has three or more recorded attempts, and each is printed as
unmet with its best figure by every sign-off run:

- Noise figure (row nf): the greatest noise figure over the band is 5.21 dB at slow_hot and 5.02 dB at fast_hot
  against 5 dB, with 4.40 dB at tt and 3.98 dB at slow_cold. M_cs alone gives F - 1 of 0.93 to 1.16 at slow_hot,
  and a wider M_cs costs S11 at the input. The attempts are in the noise figure note.
- Comparator offset (row comparator_offset): the offset sigma over 20 samples is 0.141 mV at fast_hot against
  0.13 mV (0.089 mV at tt). The attempts are in the comparator offset note. The calibrated codes of the mismatch
  run stay within 13 to 22, and every one of the 80 samples meets the S11 limit.

The stretch row nf_1g is missed (3.90 dB at 1 GHz at tt against 3.5 dB). The gain step for strong blockers is
later work and is not built.

Beyond the specification's corners, the crossings of its ranges were run once (`make crossings`). At ss with
low passives at 1.62 V and 85 C, and at ff with low supply and high temperature, the calibration ends at code 31
with M_src out of saturation by 46 and 24 mV, and the noise figure reaches 5.29 dB at ss with low passives.
The codes that the calibration finds lie 0.00 to 0.11 dB of S11 from the codes of least S11 at the four corners
(`make s11-sweep`). The comparator's first stage is a 20 um2 pfet_01v8_lvt pair that stores its offset, where the
architecture's block table asks for 50 um2 or more a device (change C2 of the design review).
