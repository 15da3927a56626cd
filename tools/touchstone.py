"""Touchstone files of the calibrated amplifier, one a corner, from the lna bench of a signoff run."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabard import bench, sparams, wrdata  # noqa: E402

Z0_OHM = 50.0


def convert(folder, corner, run_text, out):
    """Write out/tabard_lna_<corner>.s2p from the corner's sparameters.txt; return its path."""
    source = Path(folder, "spec", "lna", corner)
    log = source / "command.log"
    if not log.is_file():
        raise bench.BenchError(f"{log} is missing")
    code = int(bench.printed(log.read_text(), "code"))
    net = sparams.network(source / "sparameters.txt", z0=Z0_OHM)
    net.name = f"tabard_lna_{corner}"
    net.comments = f"tabard_lna at {corner}, calibrated code {code} ({code:05b}), from {run_text}"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # skrf's own comment carries its version, which would change the file with no change of the design
    net.write_touchstone(net.name, dir=out, skrf_comment=False, form="ri")
    return out / f"{net.name}.s2p"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of a signoff run or sim, holding spec/lna/<corner>")
    parser.add_argument("--run", required=True, help="name of the run, written in each file's comment")
    parser.add_argument("--corners", default="tt,slow_hot,slow_cold,fast_hot")
    parser.add_argument("--out", default=str(ROOT / "build/touchstone"))
    arguments = parser.parse_args(argv)
    for corner in arguments.corners.split(","):
        print(f"wrote {convert(arguments.folder, corner, arguments.run, arguments.out)}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError) as error:
        sys.exit(f"touchstone: {error}")
