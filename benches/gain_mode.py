"""gain_mode bench: both gain modes at the code calibrated in high gain, small-signal and with the power stepped."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lna  # noqa: E402
from model import distortion  # noqa: E402
from tabard import bench, envelope, noise, sparams, wrdata  # noqa: E402

TONE_HZ = 1e9
SOURCE_OHMS = 50.0
# available power of each step, dBm, from the first, which must be small-signal in both modes
FIRST_DBM = -30.0
LAST_DBM = {"high": -4.0, "low": 2.0}
STEP_DB = 1.0
SETTLE_NS = 3.0
MEASURE_PERIODS = 4
START_NS = 20.0
SMALL_SIGNAL_STEPS = 3
DROP_DB = 1.0
# devices whose V_DS - V_dsat is printed in low gain
LOW_GAIN_DEVICES = ("cg", "src", "sf", "sink")


def staircase(powers_dbm):
    """(pwl points of the tone amplitude, start of each measuring window in ns, stop in ns)."""
    step_ns = SETTLE_NS + MEASURE_PERIODS / TONE_HZ * 1e9
    points, windows = [f"0 0 {START_NS - 0.01}n 0"], []
    for index, power in enumerate(powers_dbm):
        begin = START_NS + index * step_ns
        amplitude = float(distortion.dbm_to_amplitude(power, SOURCE_OHMS))
        points.append(f"{begin}n {amplitude:.6g} {begin + step_ns - 0.01}n {amplitude:.6g}")
        windows.append(begin + SETTLE_NS)
    return " ".join(points), np.array(windows), START_NS + len(powers_dbm) * step_ns + 1.0


def compression_point(power_dbm, gain_db, small_signal_steps=SMALL_SIGNAL_STEPS, drop_db=DROP_DB):
    """Available input power at which the gain has fallen drop_db below the small-signal gain.

    The small-signal gain is the mean of the first steps; the point is interpolated in dB between the last step
    above the line and the first below it.
    """
    power, gain = np.asarray(power_dbm, float), np.asarray(gain_db, float)
    if len(power) != len(gain) or len(power) <= small_signal_steps + 1:
        raise ValueError("too few steps, or powers and gains of different lengths")
    if not np.all(np.isfinite(power)) or not np.all(np.isfinite(gain)) or np.any(np.diff(power) <= 0):
        raise ValueError("powers out of order, or a power or gain that is not finite")
    line = np.mean(gain[:small_signal_steps]) - drop_db
    below = np.nonzero(gain < line)[0]
    if len(below) == 0:
        raise ValueError(f"the gain did not fall {drop_db:g} dB within the sweep")
    first = below[0]
    if first < small_signal_steps:
        raise ValueError("the gain fell within the small-signal steps")
    fraction = (gain[first - 1] - line) / (gain[first - 1] - gain[first])
    return float(power[first - 1] + fraction * (power[first] - power[first - 1]))


def small_signal(setting, net, code):
    """S-parameters and noise in both modes, and each mode's supply power and low-gain margins from .op."""
    paths = {name: lna.probe_path(setting, lna.CORE_DEVICES[name]) for name in LOW_GAIN_DEVICES}
    margins = " ".join(f"{lna.device(path, 'vds')} {lna.device(path, 'vdsat')}" for path in paths.values())
    printed = "\n".join(f"print abs({lna.device(path, 'vds')}) - {lna.device(path, 'vdsat')}" for path in paths.values())
    runs = []
    for mode, low_gain in (("high", 0), ("low", 1)):
        runs.append(f"""{bench.hold(setting.vdd, low_gain=low_gain)}
op
let {mode}_supply_power = -(i(vdda) + i(vccd)) * {setting.vdd}
print {mode}_supply_power
{printed if low_gain else ""}
sp dec 50 10meg 10g
wrdata sparameters_{mode}.txt s_1_1 s_1_2 s_2_1 s_2_2
noise v(port_out) vport1 dec 50 100meg 4g
setplot previous
wrdata noise_{mode}.txt inoise_spectrum""")
    deck = f"""{net}
{bench.held(code, replica=0)}
save all {margins}
{chr(10).join(runs)}
.endc"""
    log = bench.run(setting, "small_signal", deck)
    found = {f"power_{mode}_mw": bench.printed(log, f"{mode}_supply_power") * 1e3 for mode in ("high", "low")}
    for name, path in paths.items():
        label = f"abs({lna.device(path, 'vds')}) - {lna.device(path, 'vdsat')}"
        found[f"sat_{name}_low_mv"] = bench.printed(log, label) * 1e3
    return found


def compression(setting, net, code, mode):
    """Gain at 1 GHz at each step of the available power, from one transient."""
    powers = np.arange(FIRST_DBM, LAST_DBM[mode] + STEP_DB / 2, STEP_DB)
    points, windows, stop = staircase(powers)
    deck = f"""{net}
{bench.held_parameters(code, replica=0, low_gain=1 if mode == "low" else 0)}
{bench.sources(reset="{vdd}", enable="{vdd}", start="0")}
vamplitude amplitude 0 pwl({points})
btone tone 0 v = v(amplitude) * sin({2 * np.pi * TONE_HZ:.9g} * time)
rsource tone port_in {SOURCE_OHMS}
rload port_out 0 {SOURCE_OHMS}
.control
set wr_singlescale
set wr_vecnames
save v(tone) v(port_out)
tran 10p {stop}n 0 10p
linearize v(tone) v(port_out)
wrdata steps_{mode}.txt v(tone) v(port_out)
.endc"""
    bench.run(setting, f"compression_{mode}", deck)
    table = wrdata.read(setting.folder / f"steps_{mode}.txt")
    gain = envelope.gain_db(table["time"], table["v(tone)"], table["v(port_out)"], TONE_HZ, windows * 1e-9,
                            periods=MEASURE_PERIODS)
    return powers, gain


def main():
    setting = bench.Setting()
    code = lna.calibration(setting, bench.netlist(setting, bench.logic_model(setting)))["code"]
    net = bench.netlist(setting, (bench.ROOT / "rtl/cal_sar_held.spice").read_text())
    values = {"code": code, **small_signal(setting, net, code)}
    for mode in ("high", "low"):
        network = sparams.network(setting.folder / f"sparameters_{mode}.txt")
        frequency, figure = noise.read(setting.folder / f"noise_{mode}.txt")
        s21_band = sparams.band(network, *lna.BAND).s_db[:, 1, 0]
        values[f"s21_1g_{mode}_db"] = wrdata.db20(sparams.at(network, 1, 0, 1e9))
        values[f"s11_{mode}_max_db"] = sparams.s11_max_db(network, *lna.BAND)
        values[f"s21_{mode}_flatness_db"] = float(np.max(s21_band) - np.min(s21_band))
        values[f"nf_{mode}_max_db"] = noise.worst_in_band(frequency, figure, *lna.BAND)
        powers, gain = compression(setting, net, code, mode)
        values[f"gain_{mode}_steps_db"] = float(np.mean(gain[:SMALL_SIGNAL_STEPS]))
        values[f"p1db_{mode}_dbm"] = compression_point(powers, gain)
    values["gain_step_db"] = values["s21_1g_high_db"] - values["s21_1g_low_db"]
    values["p1db_step_db"] = values["p1db_low_dbm"] - values["p1db_high_dbm"]
    bench.report(values)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, ValueError) as error:
        sys.exit(f"gain_mode: {error}")
