"""Small-signal model of lna_core: the common-gate and common-source paths, the combiner, noise and distortion.

Every part is its own admittance at its own bias (model/parts.py), measured alone, so the equations hold at any
corner. y(part, a, b) is the current into the part at net a per volt at net b. The input stage matches when

    R_in = (1 + g_ds R_y) / (g_m + g_mb + g_ds)

is the source resistance, and the common-gate noise current, which leaves y and enters x, is cancelled at the
output when the common-source path carries x to the output with the gain of y's path times R_y / R_s:

    g_m,cs R_z w_z = w_y R_y / R_s

with w_z and w_y the combiner's weights from z and from y (first_order below). M_cg and M_sink are each two
parts whose conductances add, so g_m above is that of both halves of M_cg and w_y that of both parts of M_sink.
In high gain each pair acts as one device; in low gain one half of M_cg, 24 of M_sink's 32 fingers and the
common-source path are off. The full model solves Kirchhoff's current law at every signal node with the measured
admittances, so it keeps every capacitance and loading that these first-order terms leave out.
"""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0


@dataclass
class Board:
    """What the benches put at each port: a DC block and the pad."""
    block_farads: float = 100e-12
    pad_farads: float = 100e-15


@dataclass
class Core:
    """Admittances of every part of the core at one bias, on a common frequency grid."""
    frequency: np.ndarray
    parts: dict
    wires: list
    noise: dict = field(default_factory=dict)
    board: Board = field(default_factory=Board)

    def y(self, part, a, b):
        return self.parts[part][(a, b)]


def series(first, second):
    return first * second / (first + second)


NODES = ("rf_in", "y", "gcs", "d", "z", "gsf", "gsk", "gsk2", "rf_out", "sdeg",
         "vb_cg", "vb_cas", "vb_cs", "vb_sf", "vb_sink", "vg_src", "vb_cgh", "vb_sink2")


def solve(core, source=1.0, injected=None):
    """Node voltages for a source EMF behind 50 ohm and currents injected into nodes (A, into the node).

    Kirchhoff's current law at every signal node of the core. Each part adds its own admittance between the
    nodes it touches, the wires add their capacitance, and the board adds the pads and the 50 ohm ports
    through their DC blocks. The bias blocks load the bias nets, and the supplies drop out.
    """
    injected = injected or {}
    unknown = [node for node in injected if node not in NODES]
    if unknown:
        raise ValueError(f"no signal node {' '.join(unknown)} in the model")
    omega = 2 * np.pi * core.frequency
    index = {node: position for position, node in enumerate(NODES)}
    matrix = np.zeros((len(core.frequency), len(NODES), len(NODES)), complex)
    currents = np.zeros((len(core.frequency), len(NODES)), complex)

    # parts
    for entries in core.parts.values():
        for (a, b), value in entries.items():
            if a in index and b in index:
                matrix[:, index[a], index[b]] += value

    # wires
    for a, b, farads in core.wires:
        admittance = 1j * omega * farads
        ends = [index[node] for node in (a, b) if node in index]
        for end in ends:
            matrix[:, end, end] += admittance
        if len(ends) == 2 and ends[0] != ends[1]:
            matrix[:, ends[0], ends[1]] -= admittance
            matrix[:, ends[1], ends[0]] -= admittance

    # board
    pad = 1j * omega * core.board.pad_farads
    port = series(1j * omega * core.board.block_farads, np.full(omega.shape, 1 / SOURCE_OHMS))
    for node in ("rf_in", "rf_out"):
        matrix[:, index[node], index[node]] += pad + port
    currents[:, index["rf_in"]] += source * port

    for node, current in injected.items():
        currents[:, index[node]] += current

    # nodes that no part touches, as in a single stage, are left out
    used = [index[node] for node in NODES if np.any(matrix[:, index[node], :] != 0)]
    voltages = np.zeros_like(currents)
    voltages[:, used] = np.linalg.solve(matrix[:, used][:, :, used], currents[:, used][..., None])[..., 0]
    return {node: voltages[:, index[node]] for node in NODES}


def block_ohms(core):
    return 1 / (2j * np.pi * core.frequency * core.board.block_farads)


def s_parameters(core, source=1.0):
    """(S11, S21) against frequency; an EMF of 1 V behind 50 ohm sends an incident wave of 0.5 V."""
    v = solve(core, source)
    block = block_ohms(core)
    incident = source / 2
    port_in = (v["rf_in"] * SOURCE_OHMS + block * source) / (SOURCE_OHMS + block)
    port_out = v["rf_out"] * SOURCE_OHMS / (SOURCE_OHMS + block)
    return (port_in - incident) / incident, port_out / incident


def first_order(core, frequency=1e9):
    """The terms of the equations above from the parts' real admittances at one frequency."""
    at = int(np.argmin(abs(core.frequency - frequency)))
    g = lambda part, a, b: float(core.y(part, a, b)[at].real)  # noqa: E731
    cg = -g("cg", "y", "rf_in") - g("cgh", "y", "rf_in")
    gds = g("cg", "y", "y") + g("cgh", "y", "y")
    load_y = g("r_cg", "y", "y") + g("r_b2", "gsk", "gsk") + g("r_b2b", "gsk2", "gsk2")
    load_z = g("r_cs", "z", "z") + g("cas", "z", "z")
    r_y, r_z = 1 / (load_y + gds), 1 / load_z
    output = g("sf", "rf_out", "rf_out") + g("sink", "rf_out", "rf_out") + g("sink2", "rf_out", "rf_out") \
        + 1 / SOURCE_OHMS
    weight_z = -g("sf", "rf_out", "gsf") / output
    weight_y = (g("sink", "rf_out", "gsk") + g("sink2", "rf_out", "gsk2")) / output
    gm_cs = g("cs", "d", "gcs")
    r_in = (1 + gds / load_y) / cg
    return {
        "r_in": r_in,
        "a_cg": cg * r_y,
        "a_cs": -gm_cs * r_z,
        "weight_z": weight_z,
        "weight_y": weight_y,
        "cancel": gm_cs * r_z * weight_z * SOURCE_OHMS / (weight_y * r_y),
        "s21": 2 * r_in / (r_in + SOURCE_OHMS) * (gm_cs * r_z * weight_z + cg * r_y * weight_y),
    }


def y_node(core, frequency=1e9):
    """(capacitance, pole frequency) of y from its driving-point admittance, the source port held at 0 V."""
    at = int(np.argmin(abs(core.frequency - frequency)))
    admittance = 1 / solve(core, source=0.0, injected={"y": 1.0})["y"][at]
    omega = 2 * np.pi * core.frequency[at]
    capacitance = admittance.imag / omega
    return capacitance, admittance.real / (2 * np.pi * capacitance)


def cancellation(core):
    """Output of the common-gate channel noise against the output of the same current injected at x alone.

    The noise current leaves y and enters x; the ratio is 0 where the cancelling condition holds.
    """
    through = solve(core, source=0.0, injected={"rf_in": 1.0, "y": -1.0})["rf_out"]
    at_x = solve(core, source=0.0, injected={"rf_in": 1.0})["rf_out"]
    return through / at_x


def noise_factor(signal_gain, contributions, source_ohms=SOURCE_OHMS, temperature=T0):
    """F from the output of a source EMF of 1 V and the output noise (V^2/Hz) of each source in the circuit."""
    source = 4 * BOLTZMANN * temperature * source_ohms * np.abs(signal_gain) ** 2
    return 1 + sum(contributions.values()) / source


def noise_contributions(core):
    """Output noise (V^2/Hz) of each noise current of the core, by part.

    Device channel noise flows from drain to source and is measured in each device's fixture; resistors give
    4kT/R of their own real admittance. The ambient of the simulation sets T, so the resistors' share follows it.
    """
    found = {}
    for part, (drain, source, density) in core.noise.items():
        current = {drain: -1.0, source: 1.0} if source else {drain: -1.0}
        output = solve(core, source=0.0, injected={node: value for node, value in current.items() if node})
        found[part] = density * np.abs(output["rf_out"]) ** 2
    return found


def noise_figure_db(core):
    signal = solve(core)["rf_out"]
    return 10 * np.log10(noise_factor(signal, noise_contributions(core)))
