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
