"""lna bench: power-on calibration by cal_sar in d_cosim, then S-parameters and noise at the chosen code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import bench, edges, envelope, noise, probes, sparams, wrdata  # noqa: E402

BAND = (0.3e9, 2.5e9)
CLOCK_NS = 50.0
RESET_RELEASE_NS = 101.0
STOP_NS = 1800.0
POWER_WINDOW_NS = (1550.0, 1750.0)
LIVE_AGREEMENT_MV = 1.0

# devices whose V_DS - V_dsat is printed
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
# (instance, subcircuit, drain, gate, source, model) of the devices whose V_DS - V_dsat is printed
CORE_DEVICES = {"cg": ("xcore", "lna_core", "y", "vb_cg", "rf_in", LVT),
                "src": ("xcore", "lna_core", "rf_in", "vg_src", "sdeg", NFET),
                "cs": ("xcore", "lna_core", "d", "gcs", "vss", LVT),
                "cas": ("xcore", "lna_core", "z", "vb_cas", "d", NFET),
                "sf": ("xcore", "lna_core", "vdda", "gsf", "rf_out", LVT),
                "sink": ("xcore", "lna_core", "rf_out", "gsk", "vss", LVT)}
REPLICA_DEVICE = ("xreplica", "cal_replica", "drain", "vb_cg", "live", LVT)
PFET = "sky130_fd_pr__pfet_01v8"
# pfet sources of the biases, whose V_DS - V_dsat is printed as well
BIAS_DEVICES = {"bias_cg": ("xbias", "lna_bias", "vb_cg", "vbf", "vdda", PFET),
                "bias_sf": ("xbias", "lna_bias", "vb_sf", "vbf", "vdda", PFET),
                "bias_cas": ("xbias", "lna_bias", "vb_cas", "vbp", "vdda", PFET),
                "bias_sink": ("xbias", "lna_bias", "vb_sink", "vbp", "vdda", PFET)}


def probe_path(setting, where):
    """Instance path of one finger of the device, in the netlist that signoff hands the bench."""
    instance, subcircuit, drain, gate, source, model = where
    name = probes.find_device(setting.netlist.read_text(), subcircuit, drain, gate, source, model)
    return f"{instance}.{name}.m{model}"


def device(path, quantity):
    return f"@m.xdut.{path}[{quantity}]"


def calibration(setting, net):
    replica = probe_path(setting, REPLICA_DEVICE)
    deck = f"""{net}
{bench.sources(reset=f"pwl(0 0 {RESET_RELEASE_NS - 1}n 0 {RESET_RELEASE_NS}n {{vdd}})", enable="{vdd}", start="0")}
rsource port_in 0 50
rload port_out 0 50
.control
set wr_singlescale
set wr_vecnames
save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.rep_en) v(xdut.sample) v(xdut.cmp_clk)
save v(xdut.live) i(vdda) i(vccd)
save {device(replica, 'vds')} {device(replica, 'vdsat')}
tran 0.5n {STOP_NS}n
let replica_margin = {device(replica, 'vds')} - {device(replica, 'vdsat')}
let supply_power = -(i(vdda) + i(vccd)) * {setting.vdd}
wrdata calibration.txt v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.rep_en) v(xdut.sample)
+ v(xdut.cmp_clk) v(xdut.live) replica_margin supply_power
.endc"""
    bench.run(setting, "calibration", deck)
    table = wrdata.read(setting.folder / "calibration.txt")
    time = table["time"] * 1e9
    half = setting.vdd / 2
    releases = envelope.crossings(time, table["v(rst_n)"], half)
    if len(releases) != 1:
        raise bench.BenchError(f"rst_n rose {len(releases)} times, not once")
    release_ns = float(releases[0])
    rises = envelope.crossings(time, table["v(cal_done)"], half)
    rises = rises[rises > release_ns]
    if len(rises) != 1:
        raise bench.BenchError(f"cal_done rose {len(rises)} times after reset, not once")
    done_ns = float(rises[0])
    if done_ns > POWER_WINDOW_NS[0] - 50:
        raise bench.BenchError(f"cal_done rose at {done_ns:.1f} ns, too late for the power window")
    end = time >= STOP_NS - 1
    bits = [int(np.mean(table[f"v(code{bit})"][end]) > half) for bit in range(5)]
    ends = edges.phase_ends(time, table["v(xdut.sample)"], table["v(xdut.cmp_clk)"], half)
    margin = edges.least_before(time, table["replica_margin"], ends, 1.0)
    power = envelope.window_mean(time, table["supply_power"], *POWER_WINDOW_NS)
    before = (time > done_ns - 6) & (time < done_ns - 1)
    return {
        "code": sum(bit << index for index, bit in enumerate(bits)),
        "cal_cycles": (done_ns - release_ns) / CLOCK_NS,
        "power_mw": power * 1e3,
        "replica_margin_mv": margin * 1e3,
        "live_cal_mv": float(np.mean(table["v(xdut.live)"][before])) * 1e3,
    }


def small_signal(setting, net, code):
    paths = {name: probe_path(setting, where) for name, where in {**CORE_DEVICES, **BIAS_DEVICES}.items()}
    margins = " ".join(f"{device(path, 'vds')} {device(path, 'vdsat')}" for path in paths.values())
    printed = "\n".join(f"print abs({device(path, 'vds')}) - {device(path, 'vdsat')}" for path in paths.values())
    deck = f"""{net}
{bench.held(code, replica=1)}
save all {margins}
op
let live = v(xdut.live)
let x_level = v(rf_in)
print live x_level
{printed}
{bench.hold(setting.vdd, replica=0)}
sp dec 50 10meg 10g
wrdata sparameters.txt s_1_1 s_1_2 s_2_1 s_2_2
noise v(port_out) vport1 dec 50 100meg 4g
setplot noise1
wrdata noise.txt inoise_spectrum
{bench.hold(setting.vdd, code=0b10000)}
sp dec 50 10meg 10g
wrdata sparameters_reset_code.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc"""
    log = bench.run(setting, "small_signal", deck)
    margins = {f"sat_{name}_mv": bench.printed(log, f"abs({device(path, 'vds')}) - {device(path, 'vdsat')}") * 1e3
               for name, path in paths.items()}
    return bench.printed(log, "live") * 1e3, bench.printed(log, "x_level") * 1e3, margins


def main():
    setting = bench.Setting()
    logic = bench.logic_model(setting)
    held = (bench.ROOT / "rtl/cal_sar_held.spice").read_text()
    found = calibration(setting, bench.netlist(setting, logic))
    live_mv, x_mv, margins = small_signal(setting, bench.netlist(setting, held), found["code"])
    net = sparams.network(setting.folder / "sparameters.txt")
    reset_net = sparams.network(setting.folder / "sparameters_reset_code.txt")
    frequency, figure = noise.read(setting.folder / "noise.txt")
    values = {
        "cal_cycles": found["cal_cycles"],
        "code": found["code"],
        "s21_min_db": sparams.s21_min_db(net, *BAND),
        "nf_max_db": noise.worst_in_band(frequency, figure, *BAND),
        "nf_1g_db": noise.at(frequency, figure, 1e9),
        "s11_max_db": sparams.s11_max_db(net, *BAND),
        "s11_precal_max_db": sparams.s11_max_db(reset_net, *BAND),
        "power_mw": found["power_mw"],
        "rin_1g_ohm": sparams.input_resistance(net, 1e9),
        "s21_1g_db": wrdata.db20(sparams.at(net, 1, 0, 1e9)),
        "replica_margin_mv": found["replica_margin_mv"],
        "live_cal_mv": found["live_cal_mv"],
        "live_small_signal_mv": live_mv,
        "x_mv": x_mv,
        **margins,
        "sat_min_mv": min(margins.values()),
    }
    bench.report(values)
    difference = abs(found["live_cal_mv"] - live_mv)
    if difference > LIVE_AGREEMENT_MV:
        sys.exit(f"lna: the replica source differs by {difference:.2f} mV between the two runs, so they are not one circuit")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, ValueError) as error:
        sys.exit(f"lna: {error}")
