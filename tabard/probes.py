"""Device names to probe in the netlist that a bench simulates, schematic or extracted."""

import re


def find_device(netlist_text, subcircuit, drain, gate, source, model):
    """Name of the first device in the subcircuit with these nets and kit model; drain and source may be swapped.

    An extracted netlist keeps the schematic's net names but numbers its devices finger by finger, and every finger
    of one device has the same V_DS and V_dsat, so any of them serves.
    """
    body = re.search(rf"^\.subckt\s+{re.escape(subcircuit)}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no subcircuit {subcircuit} in the netlist")
    lines = body.group(0).replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX":
            continue
        name, nets, kit_model = words[0], [net.lower() for net in words[1:4]], words[5].lower()
        if kit_model != model.lower() or nets[1] != gate:
            continue
        if (nets[0], nets[2]) in ((drain, source), (source, drain)):
            return name.lower()
    raise ValueError(f"no {model} with drain {drain}, gate {gate} and source {source} in {subcircuit}")


def _devices(netlist_text, subcircuit):
    """(name, model, terminal nets) of each kit device in the subcircuit, drain and source in sorted order."""
    body = re.search(rf"^\.subckt\s+{re.escape(subcircuit)}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no subcircuit {subcircuit} in the netlist")
    found = []
    for line in body.group(0).replace("\n+", " ").splitlines():
        words = line.lower().split()
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not words or words[0][0] != "x" or not models:
            continue
        nets = words[1:models[0]]
        if "fet" in words[models[0]]:
            nets = [*sorted((nets[0], nets[2])), nets[1]]
        else:
            nets = sorted(nets[:2])
        # the extracted netlist names a resistor by its width as well, res_high_po_5p73
        model = re.sub(r"_\d+p\d+$", "", words[models[0]])
        found.append((words[0], model, tuple(nets)))
    return found


def labels(netlist_text, schematic_text, subcircuit):
    """{device name in the simulated netlist: schematic device it belongs to}, matched by model and nets.

    Strip numbers are dropped from the schematic names, so every finger and every strip of one device gets one label.
    """
    schematic = {(model, nets): re.sub(r"\d+$", "", name) for name, model, nets in _devices(schematic_text, subcircuit)}
    return {name: schematic.get((model, nets), name) for name, model, nets in _devices(netlist_text, subcircuit)}
