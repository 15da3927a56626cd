"""Curves of the datasheet from one signoff run, each marked with the name of the run."""

import argparse
import importlib.util
import io
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build/matplotlib"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib import ticker  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from datasheet_table import DatasheetError, configuration  # noqa: E402
from tabard import bench, edges, envelope, noise, sparams, wrdata  # noqa: E402


def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BAND_GHZ = tuple(edge / 1e9 for edge in bench_module("lna").BAND)
CODES = bench_module("stability").CODES
TONE_HZ = bench_module("wake_post").TONE_HZ
RESET_CODE = 0b10000
COLOURS = {"tt": "tab:green", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_hot": "tab:orange"}
SIZE_INCHES = (6.4, 4.0)
DPI = 100
PALETTE_COLOURS = 64
# the tone of the wake bench starts 50 ns before en rises
BEFORE_WAKE_NS = 40
IIP3_FIT_POINTS = 3


class Run:
    def __init__(self, folder, text, config, corners):
        self.folder = Path(folder)
        self.text = text
        self.corners = corners
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder} holds no spec folder of a signoff run")
        self.vdd = {corner["name"]: float(corner["vdd"]) for corner in config.get("corner", [])}
        self.rows = {row["name"]: row for row in config.get("spec", [])}
        unknown = [corner for corner in corners if corner not in self.vdd]
        if unknown:
            raise DatasheetError(f"corners {' '.join(unknown)} are not in the configuration")

    def spec(self, *parts):
        return self.folder.joinpath("spec", *parts)

    def limit(self, row, key):
        try:
            return float(self.rows[row][key])
        except KeyError:
            raise DatasheetError(f"the configuration gives no {key} for row {row}") from None

    def code(self, corner):
        log = self.spec("lna", corner, "command.log")
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        return int(bench.printed(log.read_text(), "code"))


def canvas(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    for axis in axes[:, 0]:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    return figure, list(axes[:, 0])


def finish(figure, run, path):
    figure.text(0.005, 0.005, run.text, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.025, 1, 1), pad=0.4)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    # an indexed palette keeps a line plot to a third of its size with no visible loss
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)


def shade_band(axis, limit=None):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    if limit is not None:
        axis.hlines(limit, *BAND_GHZ, color="k", linestyle=":", linewidth=1)


def frequency_axis(axis, low=0.01, high=10):
    axis.set_xscale("log")
    axis.set_xlim(low, high)
    marks = [mark for mark in (0.01, 0.03, 0.1, 0.3, 1, 2.5, 4, 10) if low <= mark <= high]
    axis.xaxis.set_major_locator(ticker.FixedLocator(marks))
    axis.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.xaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("frequency (GHz)", fontsize=8)


def plot_s21(run, path):
    figure, (axis,) = canvas()
    for corner in run.corners:
        net = sparams.network(run.spec("lna", corner, "sparameters.txt"))
        axis.plot(net.f / 1e9, net.s_db[:, 1, 0], color=COLOURS.get(corner), linewidth=1,
                  label=f"{corner}, code {run.code(corner)}")
    shade_band(axis, run.limit("s21", "min"))
    frequency_axis(axis)
    axis.set_ylim(-10, 20)
    axis.set_ylabel("S21 (dB)", fontsize=8)
    axis.set_title("S21 at the calibrated code, band and limit marked", fontsize=9)
    axis.legend(fontsize=7, loc="lower center")
    finish(figure, run, path)


def plot_s11(run, path):
    figure, (axis,) = canvas()
    for corner in run.corners:
        calibrated = sparams.network(run.spec("lna", corner, "sparameters.txt"))
        reset = sparams.network(run.spec("lna", corner, "sparameters_reset_code.txt"))
        colour = COLOURS.get(corner)
        axis.plot(calibrated.f / 1e9, calibrated.s_db[:, 0, 0], color=colour, linewidth=1,
                  label=f"{corner}, code {run.code(corner)}")
        axis.plot(reset.f / 1e9, reset.s_db[:, 0, 0], color=colour, linewidth=1, linestyle="--")
    axis.plot([], [], color="k", linestyle="--", linewidth=1, label=f"reset code {RESET_CODE:05b}")
    shade_band(axis, run.limit("s11", "max"))
    frequency_axis(axis)
    axis.set_ylim(-25, 0)
    axis.set_ylabel("S11 (dB)", fontsize=8)
    axis.set_title("S11 after calibration (solid) and at the reset code (dashed)", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    finish(figure, run, path)


def plot_noise_figure(run, path):
    figure, (axis,) = canvas()
    for corner in run.corners:
        frequency, figure_db = noise.read(run.spec("lna", corner, "noise.txt"))
        axis.plot(frequency / 1e9, figure_db, color=COLOURS.get(corner), linewidth=1, label=corner)
    shade_band(axis, run.limit("nf", "max"))
    axis.plot([1], [run.limit("nf_1g", "max")], "kx", markersize=5, label="goal at 1 GHz, tt")
    frequency_axis(axis, 0.1, 4)
    axis.set_ylim(0, 10)
    axis.set_ylabel("noise figure (dB)", fontsize=8)
    axis.set_title("Noise figure at the calibrated code, source at 290 K", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    finish(figure, run, path)


def least_mu(folder):
    """(frequency, least mu over every code) from one run of the stability bench."""
    nets = [sparams.network(folder / f"code{code}.txt") for code in CODES]
    if any(not np.array_equal(net.f, nets[0].f) for net in nets):
        raise DatasheetError(f"{folder}: the codes were swept at different frequencies")
    return nets[0].f, np.min([sparams.mu(net) for net in nets], axis=0)


def plot_stability(run, path):
    figure, (axis,) = canvas()
    styles = {"-40": "--", "85": "-"}
    curves = []
    for temperature, style in styles.items():
        for corner in run.corners:
            folder = run.spec("stability", f"{corner}_temp_{temperature}")
            if not folder.is_dir():
                raise DatasheetError(f"{folder} is missing")
            frequency, mu = least_mu(folder)
            # slow_hot and slow_cold differ in temperature alone, so at a forced temperature they are one curve
            same = [curve for curve in curves if curve[1] == temperature and np.allclose(curve[3], mu, rtol=1e-9)]
            if same:
                same[0][0].append(corner)
            else:
                curves.append(([corner], temperature, frequency, mu))
    for corners, temperature, frequency, mu in curves:
        axis.plot(frequency / 1e9, mu, color=COLOURS.get(corners[0]), linestyle=styles[temperature], linewidth=1,
                  label=f"{' and '.join(corners)}, {temperature} C")
    axis.axhline(run.limit("stability", "min"), color="k", linestyle=":", linewidth=1)
    frequency_axis(axis)
    axis.set_ylim(0.8, max(float(np.max(curve[3])) for curve in curves) * 1.05)
    axis.set_ylabel("least mu over 32 codes", fontsize=8)
    axis.set_title("Stability: least mu of the 32 calibration codes", fontsize=9)
    axis.legend(fontsize=6.5, ncol=2, loc="upper left")
    finish(figure, run, path)


def wake_gain(table, vdd):
    """(time after the wake in ns, gain at 1 GHz in dB, final gain, settling time in ns) of one wake record."""
    time = table["time"]
    _, wake = edges.sleep_and_wake(time, table["v(en)"], vdd / 2)
    starts = np.arange(wake - BEFORE_WAKE_NS * 1e-9, time[-1] - 1 / TONE_HZ, 1 / TONE_HZ)
    gain = envelope.gain_db(time, table["v(tone)"], table["v(port_out)"], TONE_HZ, starts)
    after = starts >= wake
    final, settle = envelope.settle_time(starts[after], gain[after], wake)
    return (starts - wake) * 1e9, gain, final, settle * 1e9


def plot_wake(run, path):
    figure, (whole, detail) = canvas(2, heights=(1, 1))
    limit = run.limit("wake", "max")
    for corner in run.corners:
        table = wrdata.read(run.spec("wake", corner, "wake.txt"))
        time, gain, final, settle = wake_gain(table, run.vdd[corner])
        colour = COLOURS.get(corner)
        whole.plot(time, gain, color=colour, linewidth=1, label=f"{corner}, {settle:.0f} ns")
        detail.plot(time, gain - final, color=colour, linewidth=1)
        detail.plot([settle], [np.interp(settle, time, gain) - final], "o", color=colour, markersize=3)
    whole.set_ylim(-70, 20)
    whole.set_ylabel("gain (dB)", fontsize=8)
    whole.set_title("Wake at 1 GHz with the code kept, en rising at 0 ns", fontsize=9)
    whole.legend(fontsize=7, loc="lower right", title="settled within 1 dB", title_fontsize=7)
    detail.axhspan(-1, 1, color="0.92", zorder=0)
    detail.set_ylim(-4, 2)
    detail.set_ylabel("from final (dB)", fontsize=8)
    for axis in (whole, detail):
        axis.axvline(limit, color="k", linestyle=":", linewidth=1)
    detail.set_xlim(-BEFORE_WAKE_NS, 300)
    detail.set_xlabel("time after en rises (ns)", fontsize=8)
    finish(figure, run, path)


def plot_calibration(run, path, corner="tt"):
    table = wrdata.read(run.spec("lna", corner, "calibration.txt"))
    half = run.vdd[corner] / 2
    time = table["time"] * 1e9
    code = sum((table[f"v(code{bit})"] > half).astype(int) << bit for bit in range(5))
    figure, (codes, logic, live) = canvas(3, heights=(2, 1, 2))
    codes.step(time, code, where="post", color="tab:green", linewidth=1)
    codes.set_ylim(-1, 32)
    codes.set_yticks([0, 8, 16, 24, 31])
    codes.set_ylabel("code", fontsize=8)
    codes.set_title(f"Power-on calibration at {corner}, code {run.code(corner)} found", fontsize=9)
    logic.plot(time, table["v(rst_n)"], color="0.5", linewidth=1, label="rst_n")
    logic.plot(time, table["v(cal_done)"], color="k", linewidth=1, label="cal_done")
    logic.set_ylabel("V", fontsize=8)
    logic.legend(fontsize=6.5, loc="center")
    live.plot(time, table["v(xdut.live)"], color="tab:purple", linewidth=0.8)
    live.set_ylabel("replica live (V)", fontsize=8)
    live.set_xlabel("time (ns)", fontsize=8)
    live.set_xlim(time[0], time[-1])
    finish(figure, run, path)


def intercept(pin, fundamental, im3):
    """(IIP3, OIP3, gain, im3 offset) in dBm and dB, from lines of slope 1 and 3 through the lowest inputs."""
    pin, fundamental, im3 = (np.asarray(column, float) for column in (pin, fundamental, im3))
    order = np.argsort(pin)
    low = order[:max(IIP3_FIT_POINTS, len(pin) // 3)]
    if len(pin) < IIP3_FIT_POINTS or len(np.unique(pin[low])) < IIP3_FIT_POINTS:
        raise ValueError(f"fewer than {IIP3_FIT_POINTS} input powers")
    slope_fundamental = np.polyfit(pin[low], fundamental[low], 1)[0]
    slope_im3 = np.polyfit(pin[low], im3[low], 1)[0]
    # a model whose third-order product sits on a numerical floor would give a meaningless intercept
    if abs(slope_fundamental - 1) > 0.1 or abs(slope_im3 - 3) > 0.3:
        raise ValueError(f"the lowest inputs rise at {slope_fundamental:.2f} and {slope_im3:.2f} dB/dB, "
                         "not 1 and 3, so they are not small-signal")
    gain = float(np.mean(fundamental[low] - pin[low]))
    offset = float(np.mean(im3[low] - 3 * pin[low]))
    iip3 = (gain - offset) / 2
    return iip3, iip3 + gain, gain, offset


def plot_iip3(run, path, corner="tt"):
    source = run.spec("model", corner, "model_iip3.txt")
    if not source.is_file():
        raise DatasheetError(f"{source} is missing: the model bench has not written it")
    table = wrdata.read(source)
    missing = [name for name in ("pin_dbm", "fundamental_dbm", "im3_dbm") if name not in table]
    if missing:
        raise wrdata.TableError(f"{source}: no column {' '.join(missing)}")
    pin, fundamental, im3 = table["pin_dbm"], table["fundamental_dbm"], table["im3_dbm"]
    iip3, oip3, gain, offset = intercept(pin, fundamental, im3)
    figure, (axis,) = canvas()
    axis.plot(pin, fundamental, "o-", color="tab:blue", markersize=3, linewidth=1, label="fundamental")
    axis.plot(pin, im3, "s-", color="tab:red", markersize=3, linewidth=1, label="third order")
    line = np.array([pin.min(), max(pin.max(), iip3 + 5)])
    axis.plot(line, line + gain, "--", color="tab:blue", linewidth=0.8)
    axis.plot(line, 3 * line + offset, "--", color="tab:red", linewidth=0.8)
    axis.plot([iip3], [oip3], "kx", markersize=6, label=f"IIP3 {iip3:.1f} dBm, OIP3 {oip3:.1f} dBm")
    goal = run.limit("iip3", "min")
    axis.axvline(goal, color="k", linestyle=":", linewidth=1, label=f"goal, IIP3 of {goal:g} dBm or more")
    axis.set_xlim(line[0], line[1])
    axis.set_ylim(min(im3.min(), 3 * line[0] + offset), oip3 + 10)
    axis.set_xlabel("input power (dBm)", fontsize=8)
    axis.set_ylabel("output power (dBm)", fontsize=8)
    axis.set_title(f"Third-order intercept of the model at 1 GHz, {corner}", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    finish(figure, run, path)


def plot_gain_modes(run, path):
    figure, (gain, figure_noise) = canvas(2, heights=(3, 2))
    for corner in run.corners:
        colour = COLOURS.get(corner)
        for mode, style in (("high", "-"), ("low", "--")):
            net = sparams.network(run.spec("gain_mode", corner, f"sparameters_{mode}.txt"))
            frequency, figure_db = noise.read(run.spec("gain_mode", corner, f"noise_{mode}.txt"))
            gain.plot(net.f / 1e9, net.s_db[:, 1, 0], style, color=colour, linewidth=1,
                      label=f"{corner}" if mode == "high" else None)
            figure_noise.plot(frequency / 1e9, figure_db, style, color=colour, linewidth=1)
    shade_band(gain)
    shade_band(figure_noise)
    frequency_axis(gain, 0.1, 4)
    frequency_axis(figure_noise, 0.1, 4)
    gain.set_xlabel("")
    gain.set_ylim(-15, 20)
    gain.set_ylabel("S21 (dB)", fontsize=8)
    gain.set_title("Both gain modes at the code calibrated in high gain, low gain dashed", fontsize=9)
    gain.legend(fontsize=7, loc="lower center", ncol=4)
    figure_noise.set_ylim(0, 20)
    figure_noise.set_ylabel("NF (dB)", fontsize=8)
    finish(figure, run, path)


def plot_gain_switch(run, path):
    switch = bench_module("gain_switch_post")
    figure, (to_low, to_high) = canvas(2, heights=(1, 1))
    limit = run.limit("gain_switch", "max")
    for corner in run.corners:
        table = wrdata.read(run.spec("gain_switch", corner, "gain_switch.txt"))
        rise, fall = switch.edges_of(table["time"], table["v(gain_low)"], run.vdd[corner] / 2)
        found = switch.measure(table, run.vdd[corner])
        for axis, start, end, mode in ((to_low, rise, fall, "low"), (to_high, fall, table["time"][-1], "high")):
            starts = np.arange(start - BEFORE_WAKE_NS * 1e-9, end - 1 / TONE_HZ, 1 / TONE_HZ)
            gain_db = envelope.gain_db(table["time"], table["v(tone)"], table["v(port_out)"], TONE_HZ, starts)
            settle_ns = found[mode][1] * 1e9
            axis.plot((starts - start) * 1e9, gain_db, color=COLOURS.get(corner), linewidth=1,
                      label=f"{corner}, {settle_ns:.0f} ns")
    for axis, title in ((to_low, "gain_low rising at 0 ns"), (to_high, "gain_low falling at 0 ns")):
        axis.axvline(limit, color="k", linestyle=":", linewidth=1)
        axis.set_ylim(-8, 18)
        axis.set_ylabel("gain (dB)", fontsize=8)
        axis.set_title(f"Gain at 1 GHz, {title}", fontsize=9)
        axis.legend(fontsize=6.5, loc="center right", title="settled within 1 dB", title_fontsize=6.5)
    to_high.set_xlim(-BEFORE_WAKE_NS, 290)
    to_high.set_xlabel("time after the edge of gain_low (ns)", fontsize=8)
    finish(figure, run, path)


PLOTS = {"s21": plot_s21, "s11": plot_s11, "noise_figure": plot_noise_figure, "stability": plot_stability,
         "wake": plot_wake, "calibration": plot_calibration, "iip3": plot_iip3, "gain_modes": plot_gain_modes,
         "gain_switch": plot_gain_switch}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of a signoff run, such as build/signoff/tabard_lna")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--config", default=str(ROOT / "signoff/tabard_lna.toml"))
    parser.add_argument("--corners", default="tt,slow_hot,slow_cold,fast_hot")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet"))
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to draw, separated by commas")
    parser.add_argument("--skip", action="append", default=[], choices=sorted(PLOTS),
                        help="leave a plot out, for instance iip3 before the model bench has run")
    arguments = parser.parse_args(argv)
    wanted = arguments.only.split(",")
    unknown = [name for name in wanted if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {' '.join(unknown)}")
    run = Run(arguments.folder, arguments.run, configuration(arguments.config), arguments.corners.split(","))
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in wanted:
        path = out / f"{name}.png"
        if name in arguments.skip:
            print(f"{name}: skipped, as --skip {name} asks; {path} is left as it was")
            continue
        try:
            PLOTS[name](run, path)
        except (DatasheetError, bench.BenchError, OSError, ValueError) as error:
            plt.close("all")
            # a figure of an earlier run must not stand in for one that could not be drawn
            path.unlink(missing_ok=True)
            print(f"{name}: FAILED, {error}")
            failed.append(name)
            continue
        print(f"{name}: {path}, {path.stat().st_size // 1024} kB")
    if failed:
        sys.exit(f"datasheet_plots: failed: {' '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet_plots: {error}")
