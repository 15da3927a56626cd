"""stability bench: mu factor from 10 MHz to 10 GHz at every calibration code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import bench, sparams, wrdata  # noqa: E402

CODES = range(32)


def main():
    setting = bench.Setting()
    held = (bench.ROOT / "rtl/cal_sar_held.spice").read_text()
    sweeps = []
    for code in CODES:
        sweeps.append(f"{bench.hold(setting.vdd, code=code)}\nsp dec 50 10meg 10g\nwrdata code{code}.txt s_1_1 s_1_2 s_2_1 s_2_2")
    deck = f"""{bench.netlist(setting, held)}
{bench.held(0b10000, replica=0)}
{chr(10).join(sweeps)}
.endc"""
    bench.run(setting, "stability", deck)
    least = []
    for code in CODES:
        net = sparams.network(setting.folder / f"code{code}.txt")
        least.append(float(np.min(sparams.mu(net))))
    worst = int(np.argmin(least))
    bench.report({"mu_min": least[worst], "mu_min_code": worst})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, ValueError) as error:
        sys.exit(f"stability: {error}")
