"""The parts of lna_core, read from the netlist that a bench simulates, and their admittances.

M_cg and M_sink are each two parts on gate biases of their own, so that the gain mode turns half of M_cg and
24 of M_sink's 32 fingers off. Every part is measured alone at the bias of the mode, so the off halves show
their off admittances and the same model serves both modes.
"""

import re
from dataclasses import dataclass, field

import numpy as np

# ac grounds of the core
GROUNDS = {"vdda", "vss"}
# bias nets, loaded by the bias blocks rather than held
BIAS = ("vb_cg", "vb_cas", "vb_cs", "vb_sf", "vb_sink", "vg_src", "vb_cgh", "vb_sink2")

# signal devices by gate and channel nets
DEVICES = {
    "cg": ("vb_cg", {"y", "rf_in"}, "y"),
    "cgh": ("vb_cgh", {"y", "rf_in"}, "y"),
    "src": ("vg_src", {"rf_in", "sdeg"}, "rf_in"),
    "cs": ("gcs", {"d", "vss"}, "d"),
    "cas": ("vb_cas", {"z", "d"}, "z"),
    "sf": ("gsf", {"vdda", "rf_out"}, "vdda"),
    "sink": ("gsk", {"rf_out", "vss"}, "rf_out"),
    "sink2": ("gsk2", {"rf_out", "vss"}, "rf_out"),
}
RESISTORS = {
    "r_cg": {"vdda", "y"},
    "r_cs": {"vdda", "z"},
    "r_deg": {"sdeg", "vss"},
    "r_b1": {"vb_cs", "gcs"},
    "r_b2": {"vb_sink", "gsk"},
    "r_b2b": {"vb_sink2", "gsk2"},
    "r_b3": {"vb_sf", "gsf"},
}
CAPACITORS = {
    "c_cs": {"rf_in", "gcs"},
    "c_sf": {"z", "gsf"},
    "c_sk": {"y", "gsk"},
    "c_sk2": {"y", "gsk2"},
}


class NetlistError(ValueError):
    pass


@dataclass
class Group:
    """Kit elements of one part, with the nets that its fixture drives."""
    name: str
    lines: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    drain: str = ""
    gate: str = ""

    def add(self, line, nets):
        self.lines.append(line)
        for net in nets:
            if net not in self.nets:
                self.nets.append(net)


def subcircuit_body(text, name="lna_core"):
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return body.group(0).replace("\n+", " ").splitlines()[1:-1]


def classify(text):
    """({part name: Group}, [(net, net, farads)] of wire capacitance) of lna_core.

    Dummy transistors with drain, gate and source on one net load that net, and become a part 'dummy_NET'
    (none on a supply).
    Any other element that fits no part is refused, so a changed netlist is not modelled silently.
    """
    groups, wires = {}, []
    for line in subcircuit_body(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] == "c":
            wires.append((words[1], words[2], float(words[3])))
            continue
        if words[0][0] != "x":
            raise NetlistError(f"unexpected element in lna_core: {line.strip()}")
        model_at = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise NetlistError(f"no kit model in: {line.strip()}")
        model, nets = words[model_at], words[1:model_at]
        if "fet" in model:
            name = _device(nets)
            if name == "":
                continue
        elif "res_" in model:
            if set(nets[:2]) == {"vss"}:
                continue
            name = next((key for key, pair in RESISTORS.items() if set(nets[:2]) == pair), None)
        elif "cap_mim" in model:
            name = next((key for key, pair in CAPACITORS.items() if set(nets[:2]) == pair), None)
        else:
            name = None
        if name is None:
            raise NetlistError(f"element fits no part of the model: {line.strip()}")
        group = groups.setdefault(name, Group(name))
        group.add(line.strip(), nets)
        if name in DEVICES:
            group.gate, group.drain = DEVICES[name][0], DEVICES[name][2]
    missing = [name for name in (*DEVICES, *RESISTORS, *CAPACITORS) if name not in groups]
    if missing:
        raise NetlistError(f"lna_core lacks {' '.join(missing)}")
    return groups, wires


def _device(nets):
    drain, gate, source = nets[:3]
    for name, (device_gate, channel, _) in DEVICES.items():
        if gate == device_gate and {drain, source} == channel:
            return name
    if drain == gate == source:
        return "" if drain in GROUNDS else f"dummy_{drain}"
    return None


def fixture(group, voltages):
    """Deck lines of a part alone, each net held by its own source at its voltage in the amplifier."""
    rename = {net: f"{group.name}__{net}" for net in group.nets}
    lines = []
    for line in group.lines:
        words = line.split()
        model_at = next(index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__"))
        nets = [rename[net.lower()] for net in words[1:model_at]]
        lines.append(" ".join([f"x{group.name}_{words[0]}", *nets, *words[model_at:]]))
    for net in group.nets:
        lines.append(f"v{rename[net]} {rename[net]} 0 dc {voltages[net]:.9g} ac 0")
    return lines


def bias_fixture(voltages, code, vdd, low_gain=0):
    """Deck lines of lna_bias, cal_dac and the idle cal_replica, which load the core's bias nets.

    Every bias net is held at its voltage in the amplifier, so the blocks sit at their own operating point; in
    low gain (low_gain 1) the mode's clamps load the nets that they hold at vss.
    """
    if low_gain not in (0, 1):
        raise ValueError(f"the gain mode is 0 or 1, not {low_gain}")
    group = Group("bias", nets=list(BIAS))
    bits = " ".join(f"bias__code{bit}" for bit in range(5))
    lines = [
        "xbias_blocks bias__vdda 0 bias__en bias__low_gain bias__vb_cg bias__vb_cas bias__vb_cs bias__vb_sf"
        " bias__vb_sink bias__vbp bias__vb_cgh bias__vb_sink2 lna_bias",
        f"xbias_dac bias__vdda 0 bias__en bias__vbp {bits} bias__vg_src cal_dac",
        "xbias_replica bias__vdda 0 0 0 0 bias__vb_cg bias__vg_src bias__live bias__held cal_replica",
        f"vbias__vdda bias__vdda 0 dc {vdd:.9g}",
        f"vbias__en bias__en 0 dc {vdd:.9g}",
        f"vbias__low_gain bias__low_gain 0 dc {vdd * low_gain:.9g}",
        *(f"vbias__code{bit} bias__code{bit} 0 dc {vdd * ((code >> bit) & 1):.9g}" for bit in range(5)),
        *(f"vbias__{net} bias__{net} 0 dc {voltages[net]:.9g} ac 0" for net in BIAS),
    ]
    return group, lines


def admittance(tables, group, frequency):
    """{(net, net): complex array} of the part, from the ac runs that drove one net of every part at a time.

    tables[k] holds the currents of run k, which drove the k-th driven net of each part. Currents into the part
    are the negative of the source currents that ngspice reports.
    """
    found = {}
    for index, driven in enumerate(driven_nets(group)):
        table = tables[index]
        for net in group.nets:
            name = f"i(v{group.name}__{net})"
            if name not in table:
                raise NetlistError(f"the ac run {index} lacks {name}")
            found[(net, driven)] = -np.interp(frequency, table["frequency"].real, table[name].real) \
                - 1j * np.interp(frequency, table["frequency"].real, table[name].imag)
    return found


def driven_nets(group):
    """Nets that carry signal; the ac grounds of the part stay at zero."""
    return [net for net in group.nets if net not in GROUNDS]
