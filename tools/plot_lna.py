"""Plots S21, S11 and the noise figure of one lna bench run (the datasheet's main curves)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import noise, sparams  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="lna run folders, such as build/signoff/tabard_lna/spec/lna/tt")
    parser.add_argument("--out", default="doc/lna_curves.png")
    args = parser.parse_args(argv)
    figure, (gain, match, figure_axis) = plt.subplots(3, 1, figsize=(6, 7.5), sharex=True)
    for run in map(Path, args.runs):
        net = sparams.network(run / "sparameters.txt")
        frequency, nf = noise.read(run / "noise.txt")
        label = run.name
        gain.plot(net.f / 1e9, net.s_db[:, 1, 0], label=label)
        match.plot(net.f / 1e9, net.s_db[:, 0, 0], label=label)
        figure_axis.plot(frequency / 1e9, nf, label=label)
    for axis, name, limit in ((gain, "S21 (dB)", 10), (match, "S11 (dB)", -8), (figure_axis, "NF (dB)", 5)):
        axis.set_ylabel(name)
        axis.axhline(limit, color="k", linestyle=":", linewidth=1)
        axis.axvspan(0.3, 2.5, color="0.92", zorder=0)
        axis.grid(True, which="both", linewidth=0.3)
    gain.set_ylim(0, 20)
    match.set_ylim(-30, 0)
    figure_axis.set_ylim(0, 10)
    figure_axis.set_xscale("log")
    figure_axis.set_xlim(0.1, 10)
    figure_axis.set_xlabel("frequency (GHz)")
    gain.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
