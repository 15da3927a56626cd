"""two_tone bench: third-order intercept at 1 GHz on transistors in both gain modes, two tones of equal power at the
code calibrated in high gain."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lna  # noqa: E402
from model import distortion  # noqa: E402
from tabard import bench, wrdata  # noqa: E402

TONES = (1.00e9, 1.02e9)
POWERS_DBM = (-24.0, -18.0)
WINDOW_NS = (150.0, 250.0)
STEP_PS = 2
SOURCE_OHMS = 50.0


def line_dbm(time, signal, frequency):
    """Power into 50 ohm of one line of the record, over a whole number of its periods."""
    phase = 2 * np.pi * frequency * time
    amplitude = 2 * abs(np.mean(signal * np.exp(-1j * phase)))
    return 10 * np.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def intercept(power_dbm, fundamental_dbm, product_dbm):
    return power_dbm + (fundamental_dbm - product_dbm) / 2


def main():
    setting = bench.Setting()
    code = lna.calibration(setting, bench.netlist(setting, bench.logic_model(setting)))["code"]
    held = (bench.ROOT / "rtl/cal_sar_held.spice").read_text()
    values = {"code": code}
    runs = [(mode, power) for mode in ("high", "low") for power in POWERS_DBM]
    for mode, power in runs:
        amplitude = float(distortion.dbm_to_amplitude(power, SOURCE_OHMS))
        label = f"{mode}_{abs(power):.0f}"
        deck = f"""{bench.netlist(setting, held)}
{bench.held_parameters(code, replica=0, low_gain=1 if mode == "low" else 0)}
{bench.sources(reset="{vdd}", enable="{vdd}", start="0")}
vtone1 tone1 0 sin(0 {amplitude:.6g} {TONES[0]:.6g})
vtone2 tone2 tone1 sin(0 {amplitude:.6g} {TONES[1]:.6g})
rsource tone2 port_in {SOURCE_OHMS}
rload port_out 0 {SOURCE_OHMS}
.control
set wr_singlescale
set wr_vecnames
save v(port_out)
tran {STEP_PS}p {WINDOW_NS[1]}n 0 {STEP_PS}p
linearize v(port_out)
wrdata tones_{label}.txt v(port_out)
.endc"""
        bench.run(setting, f"two_tone_{label}", deck)
        table = wrdata.read(setting.folder / f"tones_{label}.txt")
        time, output = table["time"], table["v(port_out)"]
        inside = (time >= WINDOW_NS[0] * 1e-9) & (time < WINDOW_NS[1] * 1e-9)
        fundamental = line_dbm(time[inside], output[inside], TONES[0])
        product = line_dbm(time[inside], output[inside], 2 * TONES[0] - TONES[1])
        values[f"fundamental_{label}_dbm"] = fundamental
        values[f"im3_{label}_dbm"] = product
        values[f"iip3_{label}_dbm"] = intercept(power, fundamental, product)
    bench.report(values)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, ValueError) as error:
        sys.exit(f"two_tone: {error}")
