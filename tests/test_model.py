"""The model on circuits with known answers: a common-gate stage, a resistive divider, a cubic."""

import numpy as np
import pytest

from model import calibration, distortion, lna, parts, wake

KT0 = 4 * lna.BOLTZMANN * lna.T0
OPEN_BOARD = lna.Board(block_farads=1.0, pad_farads=0.0)


def two_terminal(a, b, conductance):
    entries = {(a, a): conductance}
    if b:
        entries.update({(a, b): -conductance, (b, a): -conductance, (b, b): conductance})
    return entries


def cg_core(gm, gds, load_ohms):
    """One common-gate device from rf_in (source) to y (drain), gate grounded, loaded by a resistor."""
    frequency = np.array([1e9])
    device = {("rf_in", "rf_in"): gm + gds, ("rf_in", "y"): -gds, ("y", "rf_in"): -(gm + gds), ("y", "y"): gds}
    entries = {"cg": {key: np.array([value], complex) for key, value in device.items()},
               "r_cg": {key: np.array([value], complex) for key, value in two_terminal("y", None, 1 / load_ohms).items()}}
    return lna.Core(frequency, entries, [], board=OPEN_BOARD)


@pytest.mark.parametrize("gm", [20e-3, 40e-3])
def test_common_gate_match_and_gain(gm):
    gds, load = 0.5e-3, 300.0
    core = cg_core(gm, gds, load)
    s11, _ = lna.s_parameters(core)
    expected_in = (1 + gds * load) / (gm + gds)
    assert complex(s11[0]) == pytest.approx((expected_in - 50) / (expected_in + 50), abs=1e-9)
    v = lna.solve(core)
    assert complex(v["y"][0] / v["rf_in"][0]) == pytest.approx((gm + gds) * load / (1 + gds * load), rel=1e-9)


def test_common_gate_matches_at_one_over_gm():
    core = cg_core(20e-3, 0.0, 300.0)
    s11, _ = lna.s_parameters(core)
    assert abs(complex(s11[0])) < 1e-9


def test_pole_at_y_of_a_resistor_and_capacitor():
    load, farads = 300.0, 200e-15
    core = cg_core(0.0, 0.0, load)
    core.parts["c_y"] = {("y", "y"): np.array([2j * np.pi * 1e9 * farads])}
    capacitance, pole = lna.y_node(core)
    assert capacitance == pytest.approx(farads, rel=1e-9)
    assert pole == pytest.approx(1 / (2 * np.pi * load * farads), rel=1e-9)


def divider_core(series_ohms, shunt_ohms):
    frequency = np.array([1e9, 2e9])
    entries = {"r_series": two_terminal("rf_in", "rf_out", 1 / series_ohms),
               "r_shunt": two_terminal("rf_out", None, 1 / shunt_ohms)}
    entries = {name: {key: np.full(2, value, complex) for key, value in values.items()}
               for name, values in entries.items()}
    noise = {"r_series": ("rf_in", "rf_out", np.full(2, KT0 / series_ohms)),
             "r_shunt": ("rf_out", None, np.full(2, KT0 / shunt_ohms))}
    return lna.Core(frequency, entries, [], noise=noise, board=OPEN_BOARD)


@pytest.mark.parametrize("series, shunt", [(20.0, 200.0), (200.0, 20.0)])
def test_resistive_divider_noise_figure(series, shunt):
    source = lna.SOURCE_OHMS
    factor = 1 + series / source + (source + series) ** 2 / (source * shunt)
    assert lna.noise_figure_db(divider_core(series, shunt)) == pytest.approx(10 * np.log10(factor), abs=1e-9)


def test_resistive_divider_gain():
    series, shunt = 20.0, 200.0
    _, s21 = lna.s_parameters(divider_core(series, shunt))
    parallel = 1 / (1 / shunt + 1 / lna.SOURCE_OHMS)
    assert abs(complex(s21[0])) == pytest.approx(2 * parallel / (lna.SOURCE_OHMS + series + parallel), rel=1e-9)


def test_solve_refuses_an_unknown_node():
    with pytest.raises(ValueError):
        lna.solve(divider_core(20.0, 200.0), injected={"nowhere": 1.0})


def test_fit_recovers_a_polynomial():
    control = 0.7 + np.arange(-30, 31) * 2e-3
    u = control - 0.7
    current = 1e-3 + 0.05 * u + 0.4 * u ** 2 - 2.0 * u ** 3 + 5.0 * u ** 4
    assert distortion.fit(control, current) == pytest.approx((0.05, 0.4, -2.0), rel=1e-6)


def test_fit_refuses_too_few_points():
    with pytest.raises(ValueError):
        distortion.fit([0.0, 0.1, 0.2], [0.0, 1.0, 2.0])


@pytest.mark.parametrize("c1, c3", [(4.0, -0.5), (4.0, 0.05), (0.3, -2.0)])
def test_cubic_intercept_against_two_tones(c1, c3):
    tones, samples = (100, 101), 4096
    time = np.arange(samples) / samples
    amplitude = 1e-3 * np.sqrt(abs(c1 / c3))
    x = amplitude * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time))
    spectrum = np.abs(np.fft.rfft(c1 * x + c3 * x ** 3)) * 2 / samples
    fundamental, product = spectrum[tones[0]], spectrum[2 * tones[0] - tones[1]]
    extrapolated = amplitude * np.sqrt(fundamental / product)
    assert distortion.intercept_amplitude(c1, c3) == pytest.approx(extrapolated, rel=1e-3)


def test_available_power_of_a_source():
    assert distortion.amplitude_to_dbm(1.0) == pytest.approx(10 * np.log10(1 / 400 / 1e-3))


def test_calibration_residual():
    left = calibration.residual(r_in=50.0, r_in_next=49.0, r_replica=200.0, step_current=100e-6,
                                offset_sigma=0.1e-3)
    assert left["lsb_ohm"] == pytest.approx(1.0)
    assert left["offset_ohm"] == pytest.approx(3 * 1.0 * 50 / 200)
    assert left["residual_ohm"] == pytest.approx(0.5 + 0.75)
    with pytest.raises(ValueError):
        calibration.residual(50.0, 49.0, 200.0, 0.0, 0.1e-3)


def test_reflection_of_a_residual():
    assert calibration.reflection_db(50.0, 5.0) == pytest.approx(20 * np.log10(5 / 95))


def test_wake_stage_time():
    allowed = (1 - 10 ** (-1 / 20)) * 0.01 / (2 * 0.02)
    assert wake.stage_time(10e-9, 20e-9, 0.8, 0.01, 0.02) == pytest.approx(30e-9 * np.log(0.8 / allowed))
    assert wake.stage_time(10e-9, 20e-9, 1e-3, 0.01, 0.02) == 0.0
    with pytest.raises(ValueError):
        wake.stage_time(10e-9, 20e-9, 0.8, 0.01, -0.02)


CORE = """.subckt lna_core rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src vb_cgh vb_sink2
X1 y vb_cg rf_in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
X17 y vb_cgh rf_in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
X2 rf_in vg_src sdeg vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
X3 d gcs vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 d vb_cas z vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 vdda gsf rf_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 rf_out gsk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X18 vss gsk2 rf_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 d d d vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 vdda y vss sky130_fd_pr__res_high_po_5p73 l=9.1
X9 vdda z vss sky130_fd_pr__res_high_po_5p73 l=8
X10 sdeg vss vss sky130_fd_pr__res_high_po_5p73 l=23.3
X11 vb_cs gcs vss sky130_fd_pr__res_high_po_1p41 l=7.2
X12 vb_sink gsk vss sky130_fd_pr__res_high_po_1p41 l=35
X19 gsk2 vb_sink2 vss sky130_fd_pr__res_high_po_1p41 l=46.7
X13 vb_sf gsf vss sky130_fd_pr__res_high_po_1p41 l=53
X14 rf_in gcs sky130_fd_pr__cap_mim_m3_1 w=59 l=59
X15 z gsf sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
X16 y gsk sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
X20 y gsk2 sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7
C1 y vss 1e-15
.ends
"""


def test_classify_finds_every_part():
    groups, wires = parts.classify(CORE)
    assert set(groups) == {*parts.DEVICES, *parts.RESISTORS, *parts.CAPACITORS, "dummy_d"}
    assert groups["cas"].drain == "z" and groups["cg"].gate == "vb_cg"
    assert groups["cgh"].gate == "vb_cgh" and groups["sink2"].gate == "gsk2" and groups["sink2"].drain == "rf_out"
    assert groups["r_b2b"].nets[:2] == ["gsk2", "vb_sink2"] and groups["c_sk2"].nets[:2] == ["y", "gsk2"]
    assert wires == [("y", "vss", 1e-15)]


def test_classify_refuses_a_stray_device():
    with pytest.raises(parts.NetlistError):
        parts.classify(CORE.replace("X7 d d d vss", "X7 d y z vss"))


@pytest.mark.parametrize("element", ["X6 ", "X17 ", "X18 ", "X19 ", "X20 "])
def test_classify_refuses_a_missing_part(element):
    kept = [line for line in CORE.splitlines() if not line.startswith(element)]
    with pytest.raises(parts.NetlistError):
        parts.classify("\n".join(kept))


def test_classify_refuses_a_half_on_another_gate():
    with pytest.raises(parts.NetlistError):
        parts.classify(CORE.replace("X17 y vb_cgh rf_in", "X17 y vb_sink2 rf_in"))


@pytest.mark.parametrize("low_gain", [0, 1])
def test_bias_fixture_sets_the_gain_mode(low_gain):
    voltages = {net: 0.5 for net in parts.BIAS}
    group, lines = parts.bias_fixture(voltages, code=11, vdd=1.8, low_gain=low_gain)
    blocks = next(line.split() for line in lines if line.startswith("xbias_blocks"))
    assert blocks[1:] == ["bias__vdda", "0", "bias__en", "bias__low_gain", "bias__vb_cg", "bias__vb_cas",
                          "bias__vb_cs", "bias__vb_sf", "bias__vb_sink", "bias__vbp", "bias__vb_cgh",
                          "bias__vb_sink2", "lna_bias"]
    assert "vbias__low_gain bias__low_gain 0 dc " + ("1.8" if low_gain else "0") in lines
    assert {"vb_cgh", "vb_sink2"} <= set(group.nets)


@pytest.mark.parametrize("low_gain", [2, -1, "1"])
def test_bias_fixture_refuses_a_garbled_mode(low_gain):
    with pytest.raises(ValueError):
        parts.bias_fixture({net: 0.5 for net in parts.BIAS}, code=11, vdd=1.8, low_gain=low_gain)


def device_entries(drain, gate, source, gm, gds):
    """Admittances of a transistor whose source is at ac ground when source is None."""
    entries = {(drain, gate): gm, (drain, drain): gds}
    if source:
        entries.update({(drain, source): -(gm + gds), (source, gate): -gm, (source, drain): -gds,
                        (source, source): gm + gds})
    return entries


def split_core(cg, cgh, sink, sink2):
    """Every part that first_order reads, with the two halves of M_cg and the two parts of M_sink as given."""
    conductances = {
        "cg": device_entries("y", "vb_cg", "rf_in", cg, 0.4e-3),
        "cgh": device_entries("y", "vb_cgh", "rf_in", cgh, 0.4e-3),
        "cs": device_entries("d", "gcs", None, 60e-3, 2e-3),
        "cas": device_entries("z", "vb_cas", "d", 40e-3, 1e-3),
        "sf": device_entries("vdda", "gsf", "rf_out", 30e-3, 1e-3),
        "sink": device_entries("rf_out", "gsk", None, sink, 0.5e-3),
        "sink2": device_entries("rf_out", "gsk2", None, sink2, 1.5e-3),
        "r_cg": two_terminal("y", None, 1 / 300),
        "r_cs": two_terminal("z", None, 1 / 250),
        "r_b2": two_terminal("gsk", "vb_sink", 1 / 40e3),
        "r_b2b": two_terminal("gsk2", "vb_sink2", 1 / 13e3),
    }
    entries = {name: {key: np.array([value], complex) for key, value in values.items()}
               for name, values in conductances.items()}
    return lna.Core(np.array([1e9]), entries, [], board=OPEN_BOARD)


def test_first_order_sums_the_halves():
    terms = lna.first_order(split_core(cg=10e-3, cgh=8e-3, sink=9e-3, sink2=27e-3))
    load_y = 1 / 300 + 1 / 40e3 + 1 / 13e3
    assert terms["r_in"] == pytest.approx((1 + 0.8e-3 / load_y) / 18.8e-3, rel=1e-9)
    assert terms["a_cg"] == pytest.approx(18.8e-3 / (load_y + 0.8e-3), rel=1e-9)
    output = 31e-3 + 0.5e-3 + 1.5e-3 + 1 / lna.SOURCE_OHMS
    assert terms["weight_y"] == pytest.approx(36e-3 / output, rel=1e-9)
    assert terms["weight_z"] == pytest.approx(30e-3 / output, rel=1e-9)


def test_first_order_of_one_half_off():
    terms = lna.first_order(split_core(cg=20e-3, cgh=0.0, sink=12e-3, sink2=0.0))
    load_y = 1 / 300 + 1 / 40e3 + 1 / 13e3
    assert terms["r_in"] == pytest.approx((1 + 0.8e-3 / load_y) / 20.8e-3, rel=1e-9)
    assert terms["weight_y"] == pytest.approx(12e-3 / (33e-3 + 1 / lna.SOURCE_OHMS), rel=1e-9)


def test_first_order_refuses_a_core_without_the_second_half():
    core = split_core(cg=10e-3, cgh=8e-3, sink=9e-3, sink2=27e-3)
    del core.parts["sink2"]
    with pytest.raises(KeyError):
        lna.first_order(core)


def test_common_gate_halves_match_as_one_device():
    whole = cg_core(30e-3, 0.5e-3, 300.0)
    halves = cg_core(20e-3, 0.3e-3, 300.0)
    halves.parts["cgh"] = {key: value * 0.5 for key, value in cg_core(20e-3, 0.4e-3, 300.0).parts["cg"].items()}
    for first, second in zip(lna.s_parameters(whole), lna.s_parameters(halves)):
        assert complex(second[0]) == pytest.approx(complex(first[0]), rel=1e-9)


def test_distortion_of_the_second_parts():
    assert distortion.injection("cgh", 1.0) == {"y": -1.0, "rf_in": 1.0}
    assert distortion.injection("sink2", 1.0) == {"rf_out": -1.0}
    assert distortion.controlling({"gsk2": 0.3, "rf_in": 0.1}, "sink2") == 0.3
    assert distortion.controlling({"gsk2": 0.3, "rf_in": 0.1}, "cgh") == 0.1
