"""s11_sweep bench: greatest S11 over the band and input resistance at every held code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import bench, sparams, wrdata  # noqa: E402

BAND = (0.3e9, 2.5e9)
CODES = range(32)


def main():
    setting = bench.Setting()
    held = (bench.ROOT / "rtl/cal_sar_held.spice").read_text()
    sweeps = [f"{bench.hold(setting.vdd, code=code)}\nsp dec 50 100meg 4g\nwrdata code{code}.txt s_1_1 s_1_2 s_2_1 s_2_2"
              for code in CODES]
    deck = f"""{bench.netlist(setting, held)}
{bench.held(0b10000, replica=0)}
{chr(10).join(sweeps)}
.endc"""
    bench.run(setting, "s11_sweep", deck)
    values = {}
    for code in CODES:
        net = sparams.network(setting.folder / f"code{code}.txt")
        values[f"s11_code{code}_db"] = sparams.s11_max_db(net, *BAND)
        values[f"rin_code{code}_ohm"] = sparams.input_resistance(net, 1e9)
    worst = [values[f"s11_code{code}_db"] for code in CODES]
    best = int(np.argmin(worst))
    bench.report({**values, "best_code": best, "s11_best_db": worst[best]})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, ValueError) as error:
        sys.exit(f"s11_sweep: {error}")
