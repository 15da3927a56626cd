"""Wake-up of the core: each coupled gate settles behind its bias net and its coupling network.

After a long sleep the bias nets and the coupled gates are at ground. A gate's error then falls roughly with
the sum of the two time constants (bias net C / G, then R_b C_c), and the stage's gm is within 1 dB of its
final value once the error is below

    dV = (1 - 10^(-1/20)) gm / (dgm/dV) = (1 - 10^(-1/20)) g1 / (2 g2)

so the stage wakes after (tau_bias + tau_coupling) ln(V_gate / dV).
"""

import math

SETTLED_DB = 1.0


def stage_time(tau_bias, tau_coupling, gate_volts, g1, g2):
    if g2 <= 0 or g1 <= 0:
        raise ValueError("gm must be positive and rise with the gate voltage")
    allowed = (1 - 10 ** (-SETTLED_DB / 20)) * g1 / (2 * g2)
    return (tau_bias + tau_coupling) * max(math.log(gate_volts / allowed), 0.0)
