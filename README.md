# tabard-lna

tabard-lna is a wideband low-noise amplifier for 0.3 to 2.5 GHz on SKY130, for the front end of a receiver that
senses spectrum in short duty-cycled bursts. A common-gate input stage sets the 50 ohm match, and a cascoded
common-source stage on the same input node senses the common-gate device's channel noise and cancels it at the
output while it adds the signal. A source-follower combiner sums the two paths into 50 ohm.

At power-on a calibration trims the common-gate bias current so that the input resistance follows a res_high_po
reference. A 5-bit current DAC sets the current, a copy of the input device at a quarter of its current density is
measured at two currents against the reference, and a StrongARM comparator behind two auto-zeroed preamplifier
stages decides each bit for a successive-approximation search in SystemVerilog, clocked at 20 MHz. The code is kept
through power-down, and the amplifier wakes into specification without calibrating again.

A pin, gain_low, selects a low-gain mode for strong blockers. It turns the common-source path, half of the
common-gate device and three quarters of the combiner's sink off through their own gate biases, which lowers S21 at
1 GHz by 13.3 to 16.3 dB, keeps the input match at the calibrated code, and raises the input compression point.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, every row at every corner with its margin,
the typical curves, the model, the logic and its flow, the layout, the power-down sequencing and the gain modes.

## Block diagram

```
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

 M_cg and M_sink are each drawn in two parts on their own gate biases, vb_cgh and vb_sink2 for the second

 lna_bias: constant-gm reference, vb_* and vbp, weak-inversion leg for vb_cg and vb_sf, clamps in power-down and
   in low gain
 cal_dac: vbp units, code[4:0] -> vg_src (I_cg = 20 I_dac)
 cal_replica + cal_comparator: replica of M_cg on vg_src, held against live
 cal_sar: clock gate, search, two code banks and a select flop, gain mode register
```

## Results

Figures from the `signoff run signoff/tabard_lna.toml` of `make check` in .ci/run, on a clean clone of commit
51c17e5 with an empty HOME (25 December 2026, 25 minutes 46 seconds for the whole of CI on 8 cores). lna_core is
extracted from its drawn layout (capacitance only) and the other blocks are simulated from their schematics, at the
corners of the specification: tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 85 C, high R and C), slow_cold (ss, 1.62 V,
-40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Where a row has mismatch samples, the worst
sample is given. The gain mode rows are the project's own, and the rows marked reported gate nothing.

| Row | Limit | tt | slow_hot | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| gain at 1 GHz after calibration, sleep and wake, transient (function) | 10 dB or more | 13.90 dB | 13.98 dB | 13.26 dB | 13.63 dB | met |
| least S21, 0.3 to 2.5 GHz | 10 dB or more | 11.47 dB | 11.08 dB | 10.50 dB | 11.52 dB | met |
| greatest noise figure, 0.3 to 2.5 GHz | 5 dB or less | 4.11 dB | 4.92 dB | 3.61 dB | 4.47 dB | met |
| greatest S11 after calibration | -8 dB or less | -9.61 dB | -9.12 dB | -9.44 dB | -9.56 dB | met |
| greatest S11, 20 mismatch samples at each corner | -8 dB or less | -9.59 dB | -9.07 dB | -9.35 dB | -9.53 dB | met |
| greatest S11 at the reset code (reported) |  | -9.54 dB | -9.13 dB | -9.47 dB | -9.39 dB |  |
| calibration time, 20 MHz cycles | 40 or less | 26.4 | 26.4 | 26.4 | 26.4 | met |
| calibrated code | 1 to 30 | 11 | 13 | 12 | 11 | met |
| calibrated code over 20 mismatch samples (reported) |  | 9 to 14 | 11 to 16 | 10 to 16 | 10 to 13 |  |
| wake, gain within 1 dB of final | 200 ns or less | 112 ns | 151 ns | 156 ns | 89 ns | met |
| power-down current, clock running | 5 uA or less |  |  |  | 0.49 uA | met |
| power-down current drift over its window | 0.25 uA or less |  |  |  | 0.009 uA | met |
| power after calibration | 25 mW or less | 24.84 mW |  |  |  | met |
| power after calibration, 20 mismatch samples (reported) |  | 22.05 to 26.81 mW |  |  |  |  |
| least mu, 10 MHz to 10 GHz, 32 codes, -40 and 85 C | 1 or more | 1.095 | 1.113 | 1.113 | 1.078 | met |
| bias start-up, within 5% of final | 200 ns or less | 53 ns | 91 ns | 72 ns | 50 ns | met |
| least V_DS - V_dsat of the signal devices and bias sources | 0 mV or more | 107 mV | 65 mV | 68 mV | 153 mV | met |
| least V_DS - V_dsat of the replica during the search | 50 mV or more | 877 mV | 637 mV | 942 mV | 800 mV | met |
| comparator offset, sigma of 20 samples | 0.13 mV or less | 0.089 mV |  |  | 0.141 mV | missed |
| comparator decision at 0.1 mV, vcm 0.35 and 0.6 V | 40 ns or less | 19.4 ns | 26.1 ns | 32.5 ns | 14.0 ns | met |
| noise figure at 1 GHz (stretch) | 3.5 dB or less | 3.57 dB |  |  |  | missed |
| model's S21 at 1 GHz against the transistors' (model) | 0.5 dB or less apart | 4.6e-06 dB | 4.9e-06 dB | 4.3e-06 dB | 6.5e-06 dB | met |
| IIP3 at 1 GHz (stretch, model) | -8 dBm or more | -7.3 dBm | -6.9 dBm | -9.3 dBm | -3.9 dBm | missed |
| gain step: S21 at 1 GHz, high gain minus low gain | 10 to 16 dB | 15.21 dB | 15.33 dB | 13.31 dB | 16.34 dB | missed |
| greatest S11 in low gain at the calibrated code | -8 dB or less | -10.14 dB | -8.75 dB | -9.76 dB | -10.46 dB | met |
| input 1 dB compression, low gain minus high gain, transient | 5 dB or more | 5.08 dB | 4.03 dB | 1.54 dB | 6.28 dB | missed |
| gain within 1 dB of final after a gain_low edge, both directions | 200 ns or less | 146 ns | 158 ns | 175 ns | 130 ns | met |
| model's S21 at 1 GHz in low gain against the transistors' (model) | 0.5 dB or less apart | 7.9e-05 dB | 7.0e-05 dB | 5.6e-05 dB | 1.2e-04 dB | met |
| S21 flatness over the band in low gain (reported) |  | 3.08 dB | 3.93 dB | 3.71 dB | 2.48 dB |  |
| greatest noise figure in low gain (reported) |  | 11.08 dB | 12.60 dB | 9.51 dB | 12.88 dB |  |
| power in low gain, operating point (reported) |  | 12.1 mW | 9.4 mW | 6.5 mW | 20.4 mW |  |
| IIP3 at 1 GHz in low gain (reported, model) |  | -0.5 dBm | -0.8 dBm | -6.4 dBm | 3.2 dBm |  |
| failed checks of the logic bench, Icarus and Verilator | none | 0 |  |  |  | met |
| unknown outputs after reset, Icarus | none | 0 |  |  |  | met |
| setup slack of the routed logic, slow and fast Liberty, 5% derate | 0 ns or more | 6.17 ns |  |  |  | met |
| hold slack of the routed logic, slow and fast Liberty, 5% derate | 0 ns or more | 0.160 ns |  |  |  | met |
| routing and antenna violations of the routed logic | none | 0 |  |  |  | met |

`signoff run signoff/lna_core.toml` checks the drawn core on its own: DRC clean, LVS matched, extracted, and its
gain at 1 GHz from a short bench of the core alone. The curves of doc/lna_curves.png (S21, S11 and noise figure at
the four corners, with the band shaded) are drawn by `tools/plot_lna.py` from the lna runs of the same `signoff
run`, and doc/lna_core_layout.png by `make layout-png` from the GDS.

Rows not met are listed with their reasons in signoff/pending, which CI prints. Two rows of the gain mode miss: the
step is 16.34 dB at fast_hot against 16 dB, and the low-gain compression point is 4.0 dB and 1.5 dB above high
gain's at slow_hot and slow_cold against 5 dB; the gain step note records the variants tried. The power row is a
typical figure; over the 20 mismatch samples at tt the power spreads from 22.1 to 26.8 mW (finding N7 of the design
review). The s21 and nf rows hold the nominal design; over the mismatch samples of the same run three of 20 at
slow_cold have a least S21 under 10 dB (9.35 dB the least), and three of 20 at slow_hot a noise figure above 5 dB
(5.07 dB the greatest) (finding N11). doc/s11_sweep.rst holds S11 against the held code at the four corners, and
doc/crossings.rst the figures at the crossings of the specification's ranges, both in high gain on commit 51c17e5.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_core | ip/lna_core.spice | input stage, cancelling stage and combiner |
| lna_bias | ip/lna_bias.spice | constant-gm reference with start-up, core biases, power-down and low-gain clamps |
| cal_dac | ip/cal_dac.spice | 5-bit current-steering DAC and the mirror diode of vg_src with its filter |
| cal_replica | ip/cal_replica.spice | copy of M_cg at a quarter of its current density, switched sinks, R_ref, sampling switch and hold capacitor |
| cal_comparator | ip/cal_comparator.spice | StrongARM latch with an SR latch, behind two auto-zeroed pfet_01v8_lvt preamplifier stages |
| cal_sar | rtl/cal_sar.sv | clock gate, search, code registers and gain mode register |
| tabard_lna | ip/tabard_lna.spice | top level: connections, and the kit buffers that receive en, rst_n, cal_start and gain_low and drive the analog from the logic |

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | in | 50 ohm RF input, external DC block |
| rf_out | out | 50 ohm RF output, external DC block |
| vdda | supply | analog, 1.62 to 1.98 V |
| vccd | supply | logic, same range, kept on in power-down |
| vss | ground | common ground |
| clk | in | 20 MHz calibration clock, may run in power-down |
| rst_n | in | asynchronous reset, code to 10000 |
| en | in | 1 runs the amplifier, 0 is power-down with the code kept |
| cal_start | in | rising edge requests a new calibration while en is high |
| gain_low | in | 1 selects low gain, taken 25 to 75 ns after a change, held during a calibration |
| cal_done | out | code valid |
| code0 to code4 | out | calibrated code, code4 the most significant bit |

A calibration runs whenever en is high and no valid code is held, so it follows reset whether en rises later or is
already high. A low level of en clears a search in progress and restores the previous code, and the search starts
again once en is high. The gain mode resets to high gain, so the power-on calibration runs in high gain, and the
code found there serves both modes. A change of gain_low while a calibration is wanted or running is applied at the
first clock edge after cal_done, and in power-down the pin is ignored and taken within two clock edges of the wake.

## Use

The project needs `signoff`, the sign-off command installed on the machine, which runs the benches at every
corner and holds each figure to the specification's limits in signoff/tabard_lna.limits.toml. Its last line is
the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and Icarus's ivlng, Icarus
Verilog, Verilator, Yosys with read_slang, Magic, netgen and KLayout for the drawn core (run by signoff), OpenROAD
with OpenROAD-flow-scripts in FLOW_HOME (/opt/orfs/flow when FLOW_HOME is unset), the sky130A kit under PDK_ROOT,
and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and gdstk (`make venv` makes .venv with them).

Run the amplifier at typical and print its figures (calibration, S-parameters, noise, power, wake):

    make venv typical

Run the tests (what CI runs: build, unit tests, `signoff run` on every configuration, the calibrated codes of the
mismatch run, and the pending list):

    make venv check

`make gds` draws lna_core (build/lna_core.gds, not committed) and `make layout-png` its picture. `make s11-sweep`
writes doc/s11_sweep.rst, S11 against the held code at the four corners beside the code that the calibration
finds, and `make noise-breakdown CORNER=tt` prints F - 1 by device. `make crossings` runs the lna, comparator and
startup benches once at the crossings of the specification's ranges (tools/crossings.toml) and writes
doc/crossings.rst.

`make routed-lna` runs the flow of cal_sar and then the lna bench at tt once with the routed netlist and once with
the RTL (routed logic note). `make iip3-check` runs the model bench and two tones on the transistors at tt in both
gain modes (tools/two_tone.toml). `make touchstone` writes build/touchstone/tabard_lna_CORNER.s2p from the lna bench at the four
corners. `make datasheet-plots datasheet-table RUN=build/signoff/tabard_lna RUN_NAME="..."` draws the datasheet's
curves and writes its results table and its table of the two gain modes from a sign-off run.

`make sizes` makes the gm/ID tables in build/gmid from the kit's models and prints the sizes of lna_core from the
cancelling condition. `signoff sim signoff/tabard_lna.toml BENCH --corner tt --samples 0` runs one bench at one
corner while designing.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| lna | command, benches/lna.py | calibration transient with cal_sar in d_cosim, then .sp and .noise at the chosen code: cal_cycles, code, s21_min_db, nf_max_db, nf_1g_db, s11_max_db, s11_precal_max_db, power_mw, rin_1g_ohm, replica_margin_mv, x_mv, sat_*_mv of the signal devices and of the four bias sources |
| wake | deck, benches/wake.sp | starts from the operating point with en low (the long-sleep state of its corner), en rises at 10 ns before reset ends, calibration, sleep, wake with a 1 GHz tone: gain_db, settle_ns, sleep_rf_in_mv, sleep_rf_out_mv |
| powerdown | deck, benches/powerdown.sp | calibration by the gate-level cal_sar on transistors (reltol 1e-4), then sleep with the clock running: current_ua, drift_ua, code |
| stability | command, benches/stability.py | mu_min over all 32 codes from 10 MHz to 10 GHz |
| startup | deck, benches/startup.sp | settle_ns of the reference current after a supply ramp and after an enable edge |
| comparator | deck, benches/comparator.sp | cal_comparator behind a copy of the replica's switch and hold capacitor: offset_mv by bisection, decide_ns at plus and minus 0.1 mV |
| noise | command, benches/noise.py | F - 1 of each device at 0.3, 1 and 2.5 GHz at the calibrated code |
| s11_sweep | command, benches/s11_sweep.py | greatest S11 over the band and input resistance at each held code, best_code |
| model | command, benches/model.py | calibration, then every part of lna_core and the bias blocks alone at their bias: the model's S21, S11 and NF at 1 GHz beside the transistors', s21_error_db, first-order terms, the calibration's match error, wake_ns and iip3_dbm; the same in low gain, s21_low_error_db, nf_low_max_db and iip3_low_dbm |
| gain_mode | command, benches/gain_mode.py | calibration in high gain, then .sp, .noise and the operating point in both modes at the code found, and a transient in each mode with the available power stepped by 1 dB: gain_step_db, s11_low_max_db, p1db_high_dbm, p1db_low_dbm, p1db_step_db, s21 flatness, nf and power of each mode, sat_*_low_mv |
| gain_switch | deck, benches/gain_switch.sp | calibration, then gain_low raised and lowered 2 ns after a falling clock edge with a 1 GHz tone, the logic in d_cosim: settle_low_ns, settle_high_ns, settle_ns, gain of each mode |
| logic | command, benches/logic.py, no corners | the self-checking testbench of cal_sar in Icarus and Verilator and the Icarus reset test: failures, unknown_outputs |
| flow | command, benches/flow.py, no corners | cal_sar through the stock OpenROAD flow on sky130hd, timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate: setup_slack_ns, hold_slack_ns, violations |

The noise figure is from .noise with the port source as input; ngspice's port sources are noiseless, so the
input-referred noise is the two-port's own and NF = 1 + v_n^2 / (4 k 290 K 50 ohm). tests/ checks this against a
matched 6 dB pad.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, hand-written |
| rtl/ | cal_sar and its views for ngspice (d_cosim wrapper, held outputs) |
| benches/ | ngspice decks and command benches |
| tabard/ | measurement code of the benches |
| model/ | the model of the core: parts and their fixtures, nodal solution, noise, distortion, calibration residual, wake |
| flow/ | OpenROAD flow configuration, constraints and timing scripts of cal_sar |
| design/ | gm/ID table generator and the cancelling-condition solver |
| tools/ | synthesis of cal_sar and its SPICE netlist writer, datasheet plots and table, Touchstone writer, configurations run outside CI |
| tests/ | unit tests; cases/ holds inputs written here, fixtures/ inputs from elsewhere, faults/ planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design notes |

The gate-level netlist of cal_sar (build/synth/cal_sar.spice) is built by `make synth` with tools/synth_cal_sar.tcl
and tools/netlist_spice.py and is not committed.
