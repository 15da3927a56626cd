"""Match error that the calibration leaves: half a code of input resistance, and the comparator's offset.

The search balances the replica's resistance r_rep against R_ref through a current step dI, so an input offset
V_os moves the balance by V_os / dI in r_rep and by that times R_in / r_rep at the input. Three sigmas of the
offset that the comparator may have are taken.
"""

import math


def residual(r_in, r_in_next, r_replica, step_current, offset_sigma):
    """{lsb_ohm, offset_ohm, residual_ohm}: the input resistance step of one code and the worst error left."""
    if step_current <= 0 or r_replica <= 0:
        raise ValueError("the replica's step current and resistance must be positive")
    lsb = abs(r_in_next - r_in)
    offset = 3 * offset_sigma / step_current * r_in / r_replica
    return {"lsb_ohm": lsb, "offset_ohm": offset, "residual_ohm": lsb / 2 + offset}


def reflection_db(r_in, error_ohm, source_ohms=50.0):
    """|S11| in dB of a resistance that misses r_in by error_ohm, the worse side taken."""
    worst = max(abs(r - source_ohms) / (r + source_ohms) for r in (r_in - error_ohm, r_in + error_ohm))
    return 20 * math.log10(worst) if worst > 0 else -math.inf
