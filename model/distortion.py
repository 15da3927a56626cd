"""Third-order intercept of the core from each device's gm, gm2 and gm3, by Volterra series at two tones.

A device's channel current about its bias is i = g1 u + g2 u^2 + g3 u^3 in its controlling voltage u. The
linear part is already in the small-signal model; the second- and third-order currents are injected into it.
For the product at 2 f1 - f2 of two close tones, every device k adds, at the output,

    H_k(f) [g3_k |u_k|^2 u_k + (2/3) g2_k (2 u_k u2_k(f1 - f2) + conj(u_k) u2_k(2 f1))]

where u2_k(F) is the controlling voltage of device k at F that the second-order currents of all the devices
set up. The source is an EMF of amplitude A a tone behind 50 ohm.
"""

import numpy as np

from . import lna

# devices that distort, the nets of their channel (current from drain to source) and what controls them
CONTROL = {
    "cg": ("y", "rf_in", ("rf_in", None)),
    "cgh": ("y", "rf_in", ("rf_in", None)),
    "cs": ("d", None, ("gcs", None)),
    "sf": (None, "rf_out", ("gsf", "rf_out")),
    "sink": ("rf_out", None, ("gsk", None)),
    "sink2": ("rf_out", None, ("gsk2", None)),
}


def fit(control, current, order=5):
    """(g1, g2, g3) of a current against its controlling voltage, both about the bias point at the centre."""
    control = np.asarray(control, float)
    current = np.asarray(current, float)
    middle = len(control) // 2
    if len(control) < order + 2 or len(control) != len(current):
        raise ValueError("too few points for the polynomial")
    coefficients = np.polynomial.polynomial.polyfit(control - control[middle], current - current[middle], order)
    return tuple(float(value) for value in coefficients[1:4])


def intercept_amplitude(c1, c3):
    """Source amplitude a tone at which the extrapolated third-order product equals the fundamental."""
    if c3 == 0:
        return np.inf
    return float(np.sqrt(4 / 3 * abs(c1 / c3)))


def amplitude_to_dbm(amplitude, source_ohms=lna.SOURCE_OHMS):
    """Available power of a source EMF of this amplitude behind its resistance."""
    return float(10 * np.log10(amplitude ** 2 / (8 * source_ohms) / 1e-3))


def dbm_to_amplitude(power_dbm, source_ohms=lna.SOURCE_OHMS):
    """Source EMF amplitude of this available power behind its resistance."""
    return np.sqrt(8 * source_ohms * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def controlling(voltages, device):
    positive, negative = CONTROL[device][2]
    return voltages[positive] - (voltages[negative] if negative else 0)


def injection(device, current):
    """Node currents of a channel current from drain to source."""
    drain, source = CONTROL[device][:2]
    found = {}
    if drain:
        found[drain] = -current
    if source:
        found[source] = found.get(source, 0) + current
    return found


def at(core, frequency):
    """The same core on a single frequency, interpolated."""
    parts = {name: {key: np.atleast_1d(np.interp(frequency, core.frequency, value.real)
                                       + 1j * np.interp(frequency, core.frequency, value.imag))
                    for key, value in entries.items()} for name, entries in core.parts.items()}
    return lna.Core(np.atleast_1d(float(frequency)), parts, core.wires, board=core.board)


def third_order(core, coefficients, tone, spacing):
    """(c1, c3): output amplitude at the tone per volt of EMF, and the third-order coefficient at 2 f1 - f2."""
    tone_core = at(core, tone)
    first = lna.solve(tone_core)
    c1 = complex(first["rf_out"][0])
    u = {device: complex(controlling(first, device)[0]) for device in coefficients}

    def second_order(frequency, products):
        single = at(core, frequency)
        injected = {}
        for device, product in products.items():
            for node, current in injection(device, coefficients[device][1] * product).items():
                injected[node] = injected.get(node, 0) + current
        voltages = lna.solve(single, source=0.0, injected=injected)
        return {device: complex(controlling(voltages, device)[0]) for device in coefficients}

    difference = second_order(spacing, {device: u[device] * np.conj(u[device]) for device in coefficients})
    double = second_order(2 * tone, {device: u[device] ** 2 for device in coefficients})

    c3 = 0j
    for device, (_, g2, g3) in coefficients.items():
        current = g3 * abs(u[device]) ** 2 * u[device] + (2 / 3) * g2 * (
            2 * u[device] * difference[device] + np.conj(u[device]) * double[device])
        response = lna.solve(tone_core, source=0.0, injected=injection(device, 1.0))
        c3 += complex(response["rf_out"][0]) * current
    return c1, c3


def iip3_dbm(c1, c3):
    return amplitude_to_dbm(intercept_amplitude(c1, c3))


def two_tone_lines(core, c1, c3, powers_dbm, tone=1e9):
    """Output power a tone (dBm into 50 ohm) of the fundamental and of the product at 2 f1 - f2."""
    amplitude = dbm_to_amplitude(powers_dbm)
    single = at(core, tone)
    port = abs(complex((lna.SOURCE_OHMS / (lna.SOURCE_OHMS + lna.block_ohms(single)))[0]))
    fundamental = abs(c1) * amplitude * port
    product = 0.75 * abs(c3) * amplitude ** 3 * port
    to_dbm = lambda peak: 10 * np.log10(peak ** 2 / (2 * lna.SOURCE_OHMS) / 1e-3)  # noqa: E731
    return to_dbm(fundamental), to_dbm(product)
