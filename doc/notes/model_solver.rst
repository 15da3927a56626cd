Model of the core
=================

The model's first cut solved the core stage by stage in the order of the signal (x, y, the common-source gate,
the cascode, the combiner), with each coupling between two signal nodes counted as a Miller admittance from the
previous pass. The passes did not agree within 400 rounds over the 10 MHz to 10 GHz grid at tt, because the
follower's bootstrap and the couplings between x and y feed back too strongly for a sweep of that kind.
model/lna.py now writes Kirchhoff's current law at every signal node with the measured admittances and solves it
at once, and model.lna.first_order keeps the closed-form terms (input resistance, path gains, the cancelling
condition) beside it.

With the bias nets held at ac ground, `signoff sim signoff/tabard_lna.toml model --corner tt` on a working copy
(2026-12-25) gave a model S21 at 1 GHz that agreed with the transistors', but an S11 that did not (-16.8 dB against -13.8 dB at 1 GHz, -6.9 dB against -15.0 dB at 0.1 GHz). The bias nets are decoupled
by 1.25 to 4 pF, which is not a short for the gates behind them: vb_cg moves by about a tenth of x through the
gate capacitance of M_cg. lna_bias, cal_dac and the idle cal_replica are now measured as one more part, with
every bias net held at its voltage in the amplifier, and the bias nets are nodes of the model. The model's S11
then followed the transistors' within 0.01 dB from 0.1 to 5 GHz. The same run showed that the model first took
the input port's voltage from a divider to ground, which is right only at the output, and that was fixed too.

Two-tone check
--------------

The first two-tone deck (benches/two_tone.py) wrote its tone sources and loads after the .control line that it
took from the small-signal decks, so ngspice read them as commands and the amplifier had no input. The first
run gave an output of -189 dBm at both tones, and its figures were discarded. The deck now writes its
own parameters, sources and loads ahead of .control. The tone power was also raised from -30 and -20 dBm to -24
and -18 dBm, so that the third-order product stays well above the transient's numerical floor.
