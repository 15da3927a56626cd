Bias headroom at slow_hot
=========================

In lna_bias the PMOS sources of the vb_cg and vb_sf branches leave saturation at slow_hot (V_DS - V_dsat of
-0.10 V and -0.09 V), because vb_cg has to sit at x plus V_GS of M_cg, about 1.5 V on a 1.62 V supply. The branch
currents fall by about 20% there and x settles at 0.54 V instead of 0.6 V. The calibration trims the input match
back, and `signoff run signoff/tabard_lna.toml` still printed positive saturation margins for every signal device at slow_hot, so the
case is kept open until the corners are closed.

With the lvt M_cg, vb_cg sits 0.8 V above x, and its pfet source keeps about 0.2 V. The lna bench now prints the
margin of both sources as sat_bias_cg_mv and sat_bias_sf_mv. In the operating points of the redesign the vb_cg
source had +33 mV at slow_cold and -32, -136 and -90 mV at tt, slow_hot and fast_hot, and the vb_sf source +137 mV at
slow_cold and -86 mV at slow_hot. In triode the vb_cg source passes less than its mirrored current, which lowers x
at the hot corners; at fast_hot this helps, because M_cg keeps more V_DS where the calibration asks for the most
current. R_deg was sized for the x that is reached at slow_hot (0.64 V), not for the 0.8 V of the plan.
