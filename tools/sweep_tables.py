"""Tables of the held-code S11 sweep, the noise breakdown, the crossings and the calibrated codes, from a
`signoff sim` or `signoff run` folder."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import bench  # noqa: E402

CODES = range(32)


def log(folder, name, corner):
    path = Path(folder, "spec", name, corner, "command.log")
    if not path.is_file():
        raise bench.BenchError(f"{path} is missing")
    return path.read_text()


def s11_table(folder, corners, command):
    sweeps = {corner: log(folder, "s11_sweep", corner) for corner in corners}
    found = {corner: int(bench.printed(log(folder, "lna", corner), "code")) for corner in corners}
    best = {corner: int(bench.printed(sweeps[corner], "best_code")) for corner in corners}
    lines = ["S11 against the held code", "=========================", "",
             f"Written by tools/sweep_tables.py from `{command}`, with lna_core extracted from its drawn layout",
             "and the other blocks from their schematics. Each cell is the greatest S11 over 0.3 to 2.5 GHz in dB,",
             "with the input resistance at 1 GHz in ohm. The code that the calibration found in the same run is",
             "marked with C, and the code of least S11 with B.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Code"]
    lines += [f"     - {corner}" for corner in corners]
    for code in CODES:
        lines.append(f"   * - {code}")
        for corner in corners:
            marks = ("C" if code == found[corner] else "") + ("B" if code == best[corner] else "")
            s11 = bench.printed(sweeps[corner], f"s11_code{code}_db")
            rin = bench.printed(sweeps[corner], f"rin_code{code}_ohm")
            lines.append(f"     - {s11:.2f} ({rin:.1f}) {marks}".rstrip())
    return "\n".join(lines) + "\n"


def noise_table(folder, corner):
    text = log(folder, "noise", corner)
    rows = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name == "code":
            continue
        device, _, point = name.rpartition("_")
        rows.setdefault(device, {})[point] = float(value)
    if not rows:
        raise bench.BenchError(f"no noise figures for {corner}")
    lines = [f"F - 1 by device at {corner}, code {int(bench.printed(text, 'code'))}", "",
             f"{'device':24s} {'0.3 GHz':>8s} {'1 GHz':>8s} {'2.5 GHz':>8s}"]
    for device, points in rows.items():
        lines.append(f"{device:24s} " + " ".join(f"{points[label]:8.3f}" for label in ("0g3", "1g", "2g5")))
    return "\n".join(lines) + "\n"


CROSSING_FIGURES = {"lna": ("code", "s21_min_db", "nf_max_db", "s11_max_db", "power_mw", "sat_min_mv", "replica_margin_mv"),
                    "comparator": ("offset_mv", "decide_ns"), "startup": ("settle_ns",)}


def figures(folder, name, corner):
    """Every 'name = number' that a bench printed at a corner, from its logs (all --at points together)."""
    found = {}
    for path in sorted(Path(folder, "spec", name).glob(f"{corner}*/*.log")):
        for line in path.read_text(errors="replace").splitlines():
            key, equals, value = line.partition(" = ")
            if equals:
                try:
                    found.setdefault(key.strip(), []).append(float(value.split()[0]))
                except (ValueError, IndexError):
                    continue
    return found


def crossings_table(folder, corners, command):
    lines = ["Crossings of the specification's ranges", "=======================================", "",
             f"Written by tools/sweep_tables.py from `{command}`, run once outside CI, on the drawn core. Where a",
             "bench ran at several points of a corner, the worst value is shown (the largest, or for sat_min_mv and",
             "replica_margin_mv the least).", "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for name, wanted in CROSSING_FIGURES.items():
        found = {corner: figures(folder, name, corner) for corner in corners}
        for figure in wanted:
            lines.append(f"   * - {name}.{figure}")
            for corner in corners:
                values = found[corner].get(figure)
                if not values:
                    lines.append("     - no value")
                    continue
                worst = min(values) if figure.endswith("margin_mv") or figure == "sat_min_mv" else max(values)
                lines.append(f"     - {worst:.4g}")
    return "\n".join(lines) + "\n"


def code_spread(folder, corners):
    """The calibrated code of each corner and of its mismatch samples, from the lna bench's logs."""
    lines = ["calibrated code of the lna bench, nominal and over the mismatch samples:"]
    for corner in corners:
        nominal = int(bench.printed(log(folder, "lna", corner), "code"))
        runs = sorted(Path(folder, "spec", "lna").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        codes = [int(bench.printed(log(folder, "lna", run.name), "code")) for run in runs]
        if not codes:
            raise bench.BenchError(f"no mismatch sample of the lna bench at {corner} in {folder}")
        lines.append(f"  {corner}: nominal {nominal}, {len(codes)} samples from {min(codes)} to {max(codes)}: "
                     + " ".join(str(code) for code in codes))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("s11", "noise", "crossings", "codes"))
    parser.add_argument("folder")
    parser.add_argument("--corners", default="tt,slow_hot,slow_cold,fast_hot")
    parser.add_argument("--command", default="make s11-sweep")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    if arguments.kind == "crossings":
        sys.stdout.write(crossings_table(arguments.folder, corners, arguments.command))
    elif arguments.kind == "codes":
        sys.stdout.write(code_spread(arguments.folder, corners))
    elif arguments.kind == "s11":
        sys.stdout.write(s11_table(arguments.folder, corners, arguments.command))
    else:
        sys.stdout.write(noise_table(arguments.folder, corners[0]))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, KeyError) as error:
        sys.exit(f"sweep_tables: {error}")
