"""Measurements of the gain mode benches on synthetic records with known answers."""
import math

import numpy as np
import pytest

from bench_module import load

gain_mode = load("gain_mode")
gain_switch_post = load("gain_switch_post")


def bent(power, knee=-20.0, slope=0.5, gain=12.0):
    """A gain flat below the knee that falls by slope dB for each dB above it."""
    return gain - slope * np.clip(np.asarray(power) - knee, 0, None)


def test_compression_point_is_where_the_gain_falls_1_db():
    power = np.arange(-30.0, 0.5, 1.0)
    assert gain_mode.compression_point(power, bent(power)) == pytest.approx(-18.0, abs=1e-9)
    assert gain_mode.compression_point(power, bent(power, knee=-10.0, slope=0.25)) == pytest.approx(-6.0, abs=1e-9)
    # between two steps
    assert gain_mode.compression_point(power, bent(power, knee=-20.0, slope=0.4)) == pytest.approx(-17.5, abs=1e-9)


def test_compression_point_without_compression_or_with_a_garbled_sweep_fails():
    power = np.arange(-30.0, 0.5, 1.0)
    with pytest.raises(ValueError, match="did not fall"):
        gain_mode.compression_point(power, np.full_like(power, 12.0))
    early = np.where(power < -28.5, 12.0, 8.0)
    with pytest.raises(ValueError, match="small-signal"):
        gain_mode.compression_point(power, early)
    garbled = bent(power)
    garbled[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        gain_mode.compression_point(power, garbled)
    with pytest.raises(ValueError, match="out of order"):
        gain_mode.compression_point(power[::-1], bent(power)[::-1])
    with pytest.raises(ValueError, match="lengths"):
        gain_mode.compression_point(power, bent(power)[:-1])


def test_staircase_steps_the_available_power():
    points, windows, stop = gain_mode.staircase([-30.0, -20.0])
    values = [float(word.rstrip("n")) for word in points.split()]
    amplitudes = values[5::2]
    assert amplitudes[0] == pytest.approx(math.sqrt(8 * 50 * 1e-6), rel=1e-5)
    assert amplitudes[2] == pytest.approx(math.sqrt(8 * 50 * 1e-5), rel=1e-5)
    assert list(windows) == pytest.approx([23.0, 30.0])
    assert stop == pytest.approx(35.0)


def edge(time, at, low_to_high, vdd=1.8):
    ramp = np.clip((time - at) / 1e-9, 0, 1)
    return vdd * (ramp if low_to_high else 1 - ramp)


def switch_record(rise=1597e-9, fall=1897e-9, stop=2197e-9, tau_low=10e-9, tau_high=30e-9, done=True):
    """Gain 5 in high gain and 0.5 in low gain, each reached exponentially from the other after its edge."""
    time = np.arange(1400e-9, stop, 20e-12)
    mode = edge(time, rise, True) - edge(time, fall, True)
    tone = 6.3e-3 * np.sin(2 * np.pi * 1e9 * (time - 1500e-9)) * (time > 1500e-9)
    after_rise = np.clip(time - rise, 0, None)
    after_fall = np.clip(time - fall, 0, None)
    falling = 0.5 + 4.5 * np.exp(-after_rise / tau_low)
    gain = np.where(time < fall, falling, 5 - (5 - falling[np.searchsorted(time, fall)]) * np.exp(-after_fall / tau_high))
    return {"time": time, "v(tone)": tone, "v(port_out)": gain * tone / 2,
            "v(cal_done)": np.full_like(time, 1.8 if done else 0.0), "v(gain_low)": mode}


def test_gain_switch_settles_from_each_edge():
    found = gain_switch_post.measure(switch_record(), 1.8)
    low_final, low_settle = found["low"]
    high_final, high_settle = found["high"]
    assert low_final == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert high_final == pytest.approx(20 * math.log10(5), abs=0.02)
    # within 1 dB: 10 ns x ln(4.5 / (0.5 (10^(1/20) - 1))) and 30 ns x ln(4.5 / (5 (1 - 10^(-1/20))))
    assert low_settle == pytest.approx(10e-9 * math.log(4.5 / (0.5 * (10 ** 0.05 - 1))), abs=1.5e-9)
    assert high_settle == pytest.approx(30e-9 * math.log(4.5 / (5 * (1 - 10 ** -0.05))), abs=1.5e-9)
    swapped = gain_switch_post.measure(switch_record(tau_low=30e-9, tau_high=10e-9), 1.8)
    assert swapped["low"][1] > swapped["high"][1]


def test_gain_switch_without_its_edges_or_its_code_fails():
    record = switch_record()
    record["v(gain_low)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="rose 0"):
        gain_switch_post.measure(record, 1.8)
    with pytest.raises(ValueError, match="cal_done"):
        gain_switch_post.measure(switch_record(done=False), 1.8)
    silent = switch_record()
    silent["v(tone)"] = np.zeros_like(silent["time"])
    with pytest.raises(ValueError, match="source tone"):
        gain_switch_post.measure(silent, 1.8)
