Bias headroom at slow_hot
=========================

In lna_bias the PMOS sources of the vb_cg and vb_sf branches leave saturation at slow_hot (V_DS - V_dsat of
-0.10 V and -0.09 V), because vb_cg has to sit at x plus V_GS of M_cg, about 1.5 V on a 1.62 V supply. The branch
currents fall by about 20% there and x settles at 0.54 V instead of 0.6 V. The calibration trims the input match
back, and `signoff run signoff/tabard_lna.toml` still printed positive saturation margins for every signal device at slow_hot, so the
case is kept open until the corners are closed.
