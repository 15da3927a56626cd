"""Post-processors of the wake and start-up benches on synthetic records with known events."""
import math

import numpy as np
import pytest

from bench_module import load

wake_post = load("wake_post")
startup_post = load("startup_post")


def edge(time, at, low_to_high, vdd=1.8):
    """A 1 ns edge that starts at the given time."""
    ramp = np.clip((time - at) / 1e-9, 0, 1)
    return vdd * (ramp if low_to_high else 1 - ramp)


def wake_record(sleep=1550e-9, wake=2000e-9, done=True, stop=2450e-9, tau=20e-9):
    """En high, low from sleep, high again from wake; the 1 GHz gain rises as 1 - exp(-t / tau) to 5 after the wake."""
    time = np.arange(0, stop, 20e-12)
    enable = np.minimum(edge(time, sleep, False), 1.8) + edge(time, wake, True)
    tone = 6.3e-3 * np.sin(2 * np.pi * 1e9 * (time - 1950e-9)) * (time > 1950e-9)
    woken = wake + 0.5e-9
    envelope = np.where(time > woken, 1 - np.exp(-(time - woken) / tau), 0.0)
    output = 5 * tone / 2 * envelope
    cal_done = np.full_like(time, 1.8 if done else 0.0)
    return {"time": time, "v(tone)": tone, "v(port_out)": output, "v(cal_done)": cal_done, "v(en)": enable}


def test_wake_gain_and_settling_are_measured_from_the_edges_of_en():
    expected = 20e-9 * math.log(1 / (1 - 10 ** (-1 / 20)))
    final, settle = wake_post.measure(wake_record(), 1.8)
    assert final == pytest.approx(20 * math.log10(5), abs=0.01)
    assert settle == pytest.approx(expected, abs=1.5e-9)
    final, settle = wake_post.measure(wake_record(sleep=1700e-9, wake=2100e-9), 1.8)
    assert settle == pytest.approx(expected, abs=1.5e-9)
    final, settle = wake_post.measure(wake_record(tau=40e-9), 1.8)
    assert settle == pytest.approx(2 * expected, abs=1.5e-9)


def test_wake_without_its_edge_or_its_code_fails():
    record = wake_record()
    record["v(en)"] = np.minimum(edge(record["time"], 1550e-9, False), 1.8)
    with pytest.raises(ValueError, match="rose 0 times"):
        wake_post.measure(record, 1.8)
    with pytest.raises(ValueError, match="cal_done"):
        wake_post.measure(wake_record(done=False), 1.8)
    silent = wake_record()
    silent["v(tone)"] = np.zeros_like(silent["time"])
    with pytest.raises(ValueError, match="source tone"):
        wake_post.measure(silent, 1.8)


def startup_record(ramp=10e-9, sleep=1000e-9, wake=1500e-9, ramp_tau=20e-9, enable_tau=10e-9, stop=2450e-9):
    """vdda ramps over 10 ns; en rises with it, falls and rises; the reference settles after each event."""
    time = np.arange(0, stop, 0.1e-9)
    supply = 1.8 * np.clip((time - ramp) / 10e-9, 0, 1)
    enable = np.minimum(supply, edge(time, sleep, False)) + edge(time, wake, True)
    woken = wake + 0.5e-9
    first = np.where((time > ramp) & (time < sleep), 2e-6 * (1 - np.exp(-(time - ramp) / ramp_tau)), 0.0)
    second = np.where(time > woken, 3e-6 * (1 - np.exp(-(time - woken) / enable_tau)), 0.0)
    return {"time": time, "v(vdda)": supply, "v(en)": enable, "reference": first + second}


def test_startup_settling_after_the_ramp_and_after_the_enable_edge():
    values = startup_post.measure(startup_record(), 1.8)
    assert values["ramp_reference_ua"] == pytest.approx(2.0, rel=1e-3)
    assert values["enable_reference_ua"] == pytest.approx(3.0, rel=1e-3)
    assert values["ramp_settle_ns"] == pytest.approx(20 * math.log(20) - 0.1, abs=0.2)
    assert values["enable_settle_ns"] == pytest.approx(10 * math.log(20), abs=0.2)
    swapped = startup_post.measure(startup_record(ramp_tau=10e-9, enable_tau=20e-9), 1.8)
    assert swapped["ramp_settle_ns"] == pytest.approx(10 * math.log(20) - 0.1, abs=0.2)
    assert swapped["enable_settle_ns"] == pytest.approx(20 * math.log(20), abs=0.2)
    moved = startup_post.measure(startup_record(ramp=30e-9, sleep=1200e-9, wake=1800e-9), 1.8)
    assert moved["ramp_settle_ns"] == pytest.approx(20 * math.log(20) - 0.1, abs=0.2)
    assert moved["enable_settle_ns"] == pytest.approx(10 * math.log(20), abs=0.2)


def test_startup_without_a_ramp_or_an_enable_edge_fails():
    record = startup_record()
    record["v(vdda)"] = np.full_like(record["time"], 1.8)
    with pytest.raises(ValueError, match="ramp"):
        startup_post.measure(record, 1.8)
    record = startup_record()
    record["v(en)"] = record["v(vdda)"]
    with pytest.raises(ValueError, match="fell 0 times"):
        startup_post.measure(record, 1.8)
    record = startup_record()
    record["reference"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        startup_post.measure(record, 1.8)


powerdown_post = load("powerdown_post")


def powerdown_record(code, done=600e-9, sleep=1550e-9, changed=None):
    """En high from 10 ns and low from sleep; cal_done rises at done, when the code bits take their values."""
    time = np.arange(0, 4000e-9, 0.5e-9)
    record = {"time": time, "v(en)": np.minimum(edge(time, 10e-9, True), edge(time, sleep, False)),
              "v(cal_done)": edge(time, done, True)}
    for bit in range(5):
        record[f"v(code{bit})"] = edge(time, done, True) if (code >> bit) & 1 else np.zeros_like(time)
    if changed is not None:
        record[f"v(code{changed})"] = np.maximum(record[f"v(code{changed})"], edge(time, 3000e-9, True))
    return record


def test_powerdown_code_is_read_bit_by_bit_in_both_orders():
    assert powerdown_post.measure(powerdown_record(0b01001), 1.8) == 9
    assert powerdown_post.measure(powerdown_record(0b10010), 1.8) == 18
    assert powerdown_post.measure(powerdown_record(0b11110), 1.8) == 30


def test_powerdown_code_needs_a_calibration_before_the_sleep_and_a_steady_code():
    with pytest.raises(ValueError, match="cal_done"):
        powerdown_post.measure(powerdown_record(9, done=2000e-9), 1.8)
    record = powerdown_record(9)
    record["v(cal_done)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="cal_done"):
        powerdown_post.measure(record, 1.8)
    with pytest.raises(ValueError, match="code1 changed"):
        powerdown_post.measure(powerdown_record(9, changed=1), 1.8)
    record = powerdown_record(9)
    record["v(en)"] = np.minimum(edge(record["time"], 10e-9, True), 1.8)
    with pytest.raises(ValueError, match="fell 0 times"):
        powerdown_post.measure(record, 1.8)
