"""Writes a Yosys gate netlist of kit cells as a SPICE subcircuit, with the kit's port order and supplies."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}


def kit_ports(spice_text):
    return {name: ports.split() for name, ports in re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", spice_text)}


def net_name(text):
    text = text.strip().lstrip("\\").strip()
    bus = re.fullmatch(r"(\w+)\[(\d+)\]", text)
    return f"{bus[1]}{bus[2]}" if bus else re.sub(r"\W", "_", text)


def convert(verilog, ports, name, order):
    body = re.sub(r"/\*.*?\*/", "", verilog, flags=re.S)
    if re.search(r"(?m)^\s*assign\b", body):
        raise ValueError("the netlist has assign statements; run opt_clean and splitnets before writing it")
    lines = [f"* {name}: gate-level netlist written by tools/netlist_spice.py from the Yosys netlist; do not edit",
             f".subckt {name} {' '.join(order)}"]
    instances = re.findall(r"(?ms)^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", body)
    if not instances:
        raise ValueError("no kit cell instance found")
    for cell, instance, connections in instances:
        if cell not in ports:
            raise ValueError(f"{cell} is not in the kit's SPICE library")
        pins = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\?\S+?\s?)\s*\)", connections)}
        nodes = []
        for pin in ports[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            else:
                nodes.append(f"{net_name(instance)}_{pin.lower()}_open")
        lines.append(f"x{net_name(instance)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--kit", required=True, help="the kit's cell library in SPICE")
    parser.add_argument("--name", default="cal_sar")
    parser.add_argument("--ports", required=True, help="port order of the subcircuit, blank-separated")
    args = parser.parse_args(argv)
    text = convert(Path(args.verilog).read_text(), kit_ports(Path(args.kit).read_text()), args.name, args.ports.split())
    declared = set(re.findall(r"(?m)^\s*(?:input|output)\s+(\\?\S+?)\s*;", Path(args.verilog).read_text()))
    missing = [port for port in args.ports.split() if port not in ("vccd", "vss") and port not in {net_name(one) for one in declared}]
    if missing:
        sys.exit(f"netlist_spice: ports {' '.join(missing)} are not in the Verilog netlist")
    Path(args.spice).write_text(text)


if __name__ == "__main__":
    main()
