"""model bench: the model's parameters from block simulations at the calibrated code, and its S21 at 1 GHz
against the transistors' at the same corner and code, in high gain and in low gain."""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lna  # noqa: E402
from model import calibration, distortion, parts, wake  # noqa: E402
from model import lna as amplifier  # noqa: E402
from tabard import bench, noise, sparams, wrdata  # noqa: E402

GRID = "dec 20 10meg 10g"
TONE = 1e9
SPACING = 20e6
MATCH_FREQUENCY = 100e6
SWEEP_MV = 60
SWEEP_STEP_MV = 2
POWERS_DBM = np.arange(-40.0, 1.0, 2.0)
CONFIGURATION = bench.ROOT / "signoff/tabard_lna.toml"
# files of the transistors' S-parameters and noise by run
SMALL_SIGNAL = {"code": ("sparameters.txt", "noise.txt"), "low": ("sparameters_low.txt", "noise_low.txt")}

# core nets as the top level names them
PORT_NETS = {"rf_in": "rf_in", "rf_out": "rf_out", "vdda": "vdda", "vss": "0"}
STEP_SINK = ("xreplica", "cal_replica", "step_drain", "sink_gate", "step_source", lna.NFET)
# coupled gates: (device, gate, bias net, coupling resistor, coupling capacitor)
COUPLED = (("cs", "gcs", "vb_cs", "r_b1", "c_cs"), ("sf", "gsf", "vb_sf", "r_b3", "c_sf"),
           ("sink", "gsk", "vb_sink", "r_b2", "c_sk"), ("sink2", "gsk2", "vb_sink2", "r_b2b", "c_sk2"),
           ("cg", "vb_cg", "vb_cg", None, None), ("cgh", "vb_cgh", "vb_cgh", None, None))
# devices swept at their source, whose gm against the gate has the other sign
SOURCE_SWEPT = ("cg", "cgh")


def top_name(net):
    if net in PORT_NETS:
        return PORT_NETS[net]
    if net in parts.BIAS:
        return f"xdut.{net}"
    return f"xdut.xcore.{net}"


def transistors(setting, code, nets, label, low_gain=0):
    """Bias voltages of the core's nets at a code and gain mode; in the runs of SMALL_SIGNAL also the
    amplifier's S-parameters and noise, and at the calibrated code in high gain the replica in both phases of
    a compare."""
    probed = [f"v({top_name(net)})" for net in nets if top_name(net) != "0"]
    lines = [bench.netlist(setting, (bench.ROOT / "rtl/cal_sar_held.spice").read_text()),
             bench.held(code, replica=0, low_gain=low_gain), "op", *(f"print {probe}" for probe in probed)]
    if label in SMALL_SIGNAL:
        network, spectrum = SMALL_SIGNAL[label]
        lines += [f"sp {GRID}", f"wrdata {network} s_1_1 s_1_2 s_2_1 s_2_2",
                  f"noise v(port_out) vport1 {GRID}", "setplot previous", f"wrdata {spectrum} inoise_spectrum"]
    if label == "code":
        replica = f"@m.xdut.{lna.probe_path(setting, lna.REPLICA_DEVICE)}"
        step = lna.device(lna.probe_path(setting, STEP_SINK), "id")
        lines += [bench.hold(setting.vdd, replica=1), "op", f"let replica_a = {replica}[gm] + {replica}[gmbs]",
                  "print replica_a", f"alter @v.xdut.xsar.vstep[dc] = {setting.vdd}", "op",
                  f"let replica_b = {replica}[gm] + {replica}[gmbs]", f"let step_current = {step}",
                  "print replica_b", "print step_current"]
    log = bench.run(setting, f"transistors_{label}", "\n".join(lines + [".endc"]))
    voltages = {net: bench.printed(log, f"v({top_name(net)})") if top_name(net) != "0" else 0.0 for net in nets}
    if label != "code":
        return voltages, None
    phases = [bench.printed(log, "replica_a"), bench.printed(log, "replica_b")]
    return voltages, {"r_replica": 2 / sum(phases), "step_current": abs(bench.printed(log, "step_current"))}


def part_blocks(setting, groups, voltages, code, label, low_gain=0):
    """Each part alone at its bias: admittances, the distorting devices' transfer curves and channel noise.

    low_gain sets the mode of the bias blocks that load the bias nets."""
    lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"']
    for group in groups.values():
        lines += parts.fixture(group, voltages)
    bias, bias_lines = parts.bias_fixture(voltages, code, setting.vdd, low_gain)
    lines += bias_lines
    groups = {**groups, "bias": bias}
    for name, group in parts.DEVICES.items():
        drain = groups[name].drain
        lines += [f"f{name}_copy {name}_noise 0 v{name}__{drain} 1", f"r{name}_noise {name}_noise 0 1 noisy=0"]

    # ac runs, each driving one net of every part
    runs = max(len(parts.driven_nets(group)) for group in groups.values())
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    currents = [f"i(v{group.name}__{net})" for group in groups.values() for net in group.nets]
    for run in range(runs):
        for group in groups.values():
            for index, net in enumerate(parts.driven_nets(group)):
                control.append(f"alter @v{group.name}__{net}[acmag] = {1 if index == run else 0}")
        control += [f"ac {GRID}", f"wrdata {label}_admittance{run}.txt {' '.join(currents)}"]

    # transfer curves about the bias
    step = SWEEP_STEP_MV / 1e3
    for device, (_, _, (positive, _)) in distortion.CONTROL.items():
        centre = voltages[positive]
        control += [f"dc v{device}__{positive} {centre - 30 * step:.9g} {centre + 30.5 * step:.9g} {step:.9g}",
                    f"wrdata {label}_transfer_{device}.txt i(v{device}__{groups[device].drain})"]

    # channel noise into a noiseless 1 ohm copy of the drain current
    for device in parts.DEVICES:
        control += [f"noise v({device}_noise) v{device}__{groups[device].gate} {GRID}",
                    "setplot previous", f"wrdata {label}_channel_{device}.txt onoise_spectrum"]
    control.append(".endc")
    bench.run(setting, f"parts_{label}", "\n".join(lines + control))
    tables = [wrdata.read(setting.folder / f"{label}_admittance{run}.txt", complex_names=currents)
              for run in range(runs)]
    return tables, groups


def build_core(setting, groups, wires, tables, label):
    frequency = tables[0]["frequency"].real
    admittances = {name: parts.admittance(tables, group, frequency) for name, group in groups.items()}
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    densities = {}
    for device, (_, channel, drain) in parts.DEVICES.items():
        table = wrdata.read(setting.folder / f"{label}_channel_{device}.txt")
        source = next(net for net in channel if net != drain)
        densities[device] = (signal(drain), signal(source),
                             np.interp(frequency, table["frequency"], table["onoise_spectrum"] ** 2))
    for name, pair in parts.RESISTORS.items():
        end = next(net for net in pair if net not in parts.GROUNDS and net not in parts.BIAS)
        densities[name] = (end, None, 4 * amplifier.BOLTZMANN * kelvin * admittances[name][(end, end)].real)
    return amplifier.Core(frequency, admittances, wires, noise=densities)


def signal(net):
    return None if net in parts.GROUNDS else net


def transfer_gains(setting, groups, label):
    found = {}
    for device in distortion.CONTROL:
        table = wrdata.read(setting.folder / f"{label}_transfer_{device}.txt")
        scale = next(iter(table))
        found[device] = distortion.fit(table[scale], -table[f"i(v{device}__{groups[device].drain})"])
    return found


def offset_limit():
    rows = [row for row in tomllib.loads(CONFIGURATION.read_text()).get("spec", [])
            if row.get("name") == "comparator_offset"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise bench.BenchError(f"{CONFIGURATION} holds no single comparator_offset row with a max")
    return rows[0]["max"] * 1e-3


def wake_time(core, voltages, gains):
    """Slowest stage of the wake, in ns."""
    low = 0
    omega = 2 * np.pi * core.frequency[low]
    times = []
    for device, gate, bias, resistor, capacitor in COUPLED:
        load = core.y("bias", bias, bias)[low]
        tau_bias = load.imag / omega / load.real
        tau_coupling = 0.0
        if resistor:
            tau_coupling = core.y(capacitor, gate, gate)[low].imag / omega / core.y(resistor, gate, gate)[low].real
        g1, g2, _ = (-gains[device][0], gains[device][1], 0) if device in SOURCE_SWEPT else gains[device]
        times.append(wake.stage_time(tau_bias, tau_coupling, voltages[gate], g1, g2))
    return max(times) * 1e9


def at_tone(values, frequency, point=TONE):
    return complex(np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag))


def save_curves(setting, core, c1, c3, figure, suffix=""):
    """The model's two-tone lines and its S21, S11 and noise figure against frequency, for the datasheet."""
    s11, s21 = amplifier.s_parameters(core)
    lines = distortion.two_tone_lines(core, c1, c3, POWERS_DBM, TONE)
    np.savetxt(setting.folder / f"model_iip3{suffix}.txt", np.column_stack([POWERS_DBM, *lines]),
               header="pin_dbm fundamental_dbm im3_dbm", comments="")
    np.savetxt(setting.folder / f"model_curves{suffix}.txt",
               np.column_stack([core.frequency, 20 * np.log10(abs(s21)), 20 * np.log10(abs(s11)), figure]),
               header="frequency s21_db s11_db nf_db", comments="")


def main():
    setting = bench.Setting()
    groups, wires = parts.classify(setting.netlist.read_text())
    found = lna.calibration(setting, bench.netlist(setting, bench.logic_model(setting)))
    code = found["code"]
    nets = sorted({net for group in groups.values() for net in group.nets} | set(parts.BIAS))

    # the model at the calibrated code, and at the next code for the size of a step
    voltages, replica = transistors(setting, code, nets, "code")
    tables, fixtures = part_blocks(setting, groups, voltages, code, "code")
    core = build_core(setting, fixtures, wires, tables, "code")
    neighbour = code + 1 if code < 31 else code - 1
    next_voltages, _ = transistors(setting, neighbour, nets, "next")
    next_tables, _ = part_blocks(setting, groups, next_voltages, neighbour, "next")
    next_core = build_core(setting, fixtures, wires, next_tables, "next")

    # the model in low gain at the same code, every part at the low-gain bias
    low_voltages, _ = transistors(setting, code, nets, "low", low_gain=1)
    low_tables, _ = part_blocks(setting, groups, low_voltages, code, "low", low_gain=1)
    low_core = build_core(setting, fixtures, wires, low_tables, "low")

    measured = sparams.network(setting.folder / "sparameters.txt")
    s11, s21 = amplifier.s_parameters(core)
    model_s21 = wrdata.db20(at_tone(s21, core.frequency))
    transistor_s21 = wrdata.db20(sparams.at(measured, 1, 0, TONE))
    model_nf = amplifier.noise_figure_db(core)
    frequency, transistor_nf = noise.read(setting.folder / "noise.txt")
    gains = transfer_gains(setting, fixtures, "code")
    terms = amplifier.first_order(core)
    c_y, y_pole = amplifier.y_node(core)
    r_in = amplifier.first_order(core, MATCH_FREQUENCY)["r_in"]
    left = calibration.residual(r_in, amplifier.first_order(next_core, MATCH_FREQUENCY)["r_in"],
                                replica["r_replica"], replica["step_current"], offset_limit())

    c1, c3 = distortion.third_order(core, gains, TONE, SPACING)
    save_curves(setting, core, c1, c3, model_nf)

    # low gain
    low_measured = sparams.network(setting.folder / SMALL_SIGNAL["low"][0])
    _, low_s21 = amplifier.s_parameters(low_core)
    low_model_s21 = wrdata.db20(at_tone(low_s21, low_core.frequency))
    low_transistor_s21 = wrdata.db20(sparams.at(low_measured, 1, 0, TONE))
    low_nf = amplifier.noise_figure_db(low_core)
    low_frequency, low_transistor_nf = noise.read(setting.folder / SMALL_SIGNAL["low"][1])
    low_c1, low_c3 = distortion.third_order(low_core, transfer_gains(setting, fixtures, "low"), TONE, SPACING)
    save_curves(setting, low_core, low_c1, low_c3, low_nf, "_low")

    bench.report({
        "code": code,
        "s21_1g_db": model_s21,
        "s21_1g_transistor_db": transistor_s21,
        "s21_error_db": abs(model_s21 - transistor_s21),
        "s11_1g_db": wrdata.db20(at_tone(s11, core.frequency)),
        "s11_1g_transistor_db": wrdata.db20(sparams.at(measured, 0, 0, TONE)),
        "nf_1g_db": float(np.interp(TONE, core.frequency, model_nf)),
        "nf_1g_transistor_db": noise.at(frequency, transistor_nf, TONE),
        "s21_first_order_db": wrdata.db20(terms["s21"]),
        "rin_first_order_ohm": terms["r_in"],
        "cancel_first_order": terms["cancel"],
        "c_y_ff": c_y * 1e15,
        "y_pole_ghz": y_pole / 1e9,
        "cancel_residue_1g_db": wrdata.db20(at_tone(amplifier.cancellation(core), core.frequency)),
        "cal_lsb_ohm": left["lsb_ohm"],
        "cal_offset_ohm": left["offset_ohm"],
        "cal_residual_ohm": left["residual_ohm"],
        "wake_ns": wake_time(core, voltages, gains),
        "iip3_dbm": distortion.iip3_dbm(c1, c3),
        "s21_low_model_db": low_model_s21,
        "s21_low_transistors_db": low_transistor_s21,
        "s21_low_error_db": abs(low_model_s21 - low_transistor_s21),
        "nf_low_1g_db": float(np.interp(TONE, low_core.frequency, low_nf)),
        "nf_low_1g_transistor_db": noise.at(low_frequency, low_transistor_nf, TONE),
        "nf_low_max_db": noise.worst_in_band(low_core.frequency, low_nf, *lna.BAND),
        "iip3_low_dbm": distortion.iip3_dbm(low_c1, low_c3),
    })


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, parts.NetlistError, ArithmeticError, ValueError) as error:
        sys.exit(f"model: {error}")
