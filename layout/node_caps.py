import argparse
from collections import defaultdict
from pathlib import Path

NODES = {"x": "rf_in", "gcs": "gcs", "y": "y", "z": "z"}
# parts left out of each node's wiring sum, beside each MIM's own plates
EXCLUDED = {"x": {"y"}, "gcs": {"vss"}, "y": {"x"}, "z": set()}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    text = text.lower()
    for suffix, scale in UNITS.items():
        if text.endswith(suffix) and not text[-2:-1].isalpha():
            return float(text[:-1]) * scale
    return float(text)


def read(netlist):
    pairs = defaultdict(float)
    plates = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            pairs[frozenset(words[1:3])] += value(words[3])
        elif words[0][0] in "Xx" and any("cap_mim" in w for w in words):
            plates.add(frozenset(words[1:3]))
    if not pairs:
        raise SystemExit(f"no wiring capacitance in {netlist}")
    return pairs, plates


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/signoff/lna_core/netlists/lna_core.spice")
    parser.add_argument("--parts", type=int, default=5)
    args = parser.parse_args()
    pairs, plates = read(args.netlist)
    aliases = {net: name for name, net in NODES.items()}

    print(f"{'node':5} {'all':>7} {'target':>7}  largest parts (fF)")
    for name, net in NODES.items():
        parts = {}
        for pair, farads in pairs.items():
            if net in pair and pair not in plates:
                other = next(iter(pair - {net})) if len(pair) == 2 else net
                parts[aliases.get(other, other)] = farads * 1e15
        total = sum(parts.values())
        kept = sum(f for other, f in parts.items() if other not in EXCLUDED[name])
        largest = sorted(parts.items(), key=lambda item: -item[1])[:args.parts]
        listing = ", ".join(f"{other} {f:.1f}" for other, f in largest)
        print(f"{name:5} {total:7.1f} {kept:7.1f}  {listing}")


if __name__ == "__main__":
    main()
