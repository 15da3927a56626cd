"""noise bench: noise factor by device at the calibrated code, at the band edges and 1 GHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lna  # noqa: E402
from tabard import bench, breakdown, probes, wrdata  # noqa: E402

POINTS = {"0g3": 0.3e9, "1g": 1e9, "2g5": 2.5e9}
SMALLEST = 0.01


def main():
    setting = bench.Setting()
    found = lna.calibration(setting, bench.netlist(setting, bench.logic_model(setting)))
    held = (bench.ROOT / "rtl/cal_sar_held.spice").read_text()
    deck = f"""{bench.netlist(setting, held)}
{bench.held(found["code"], replica=0)}
noise v(port_out) vport1 dec 20 200meg 3g 1
setplot noise1
wrdata breakdown.txt all
.endc"""
    bench.run(setting, "noise", deck)
    table = wrdata.read(setting.folder / "breakdown.txt")
    # fingers and strips of the extracted core are named after their schematic devices
    schematic = (bench.ROOT / "ip/lna_core.spice").read_text()
    fingers = probes.labels(setting.netlist.read_text(), schematic, "lna_core")
    rename = {f"xcore.{name}": f"xcore.{label}" for name, label in fingers.items()}
    picked = breakdown.at(table["frequency"], breakdown.shares(table, rename=rename), list(POINTS.values()))
    values = {"code": found["code"]}
    for device, factors in picked.items():
        if max(factors) >= SMALLEST:
            values.update({f"{device.replace('.', '_')}_{label}": factor for label, factor in zip(POINTS, factors)})
    bench.report(values)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, ValueError) as error:
        sys.exit(f"noise: {error}")
