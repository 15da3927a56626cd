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


CORE = """.subckt lna_core rf_in rf_out vdda vss vb_cg vb_cas vb_cs vb_sf vb_sink vg_src
X1 y vb_cg rf_in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
X2 rf_in vg_src sdeg vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
X3 d gcs vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 d vb_cas z vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 vdda gsf rf_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 rf_out gsk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 d d d vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 vdda y vss sky130_fd_pr__res_high_po_5p73 l=9.1
X9 vdda z vss sky130_fd_pr__res_high_po_5p73 l=8
X10 sdeg vss vss sky130_fd_pr__res_high_po_5p73 l=23.3
X11 vb_cs gcs vss sky130_fd_pr__res_high_po_1p41 l=7.2
X12 vb_sink gsk vss sky130_fd_pr__res_high_po_1p41 l=35
X13 vb_sf gsf vss sky130_fd_pr__res_high_po_1p41 l=53
X14 rf_in gcs sky130_fd_pr__cap_mim_m3_1 w=59 l=59
X15 z gsf sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
X16 y gsk sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
C1 y vss 1e-15
.ends
"""


def test_classify_finds_every_part():
    groups, wires = parts.classify(CORE)
    assert set(groups) == {*parts.DEVICES, *parts.RESISTORS, *parts.CAPACITORS, "dummy_d"}
    assert groups["cas"].drain == "z" and groups["cg"].gate == "vb_cg"
    assert wires == [("y", "vss", 1e-15)]


def test_classify_refuses_a_stray_device():
    with pytest.raises(parts.NetlistError):
        parts.classify(CORE.replace("X7 d d d vss", "X7 d y z vss"))


def test_classify_refuses_a_missing_part():
    with pytest.raises(parts.NetlistError):
        parts.classify(CORE.replace("X6 rf_out gsk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n", ""))
