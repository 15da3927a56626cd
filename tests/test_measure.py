import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from tabard import bench, envelope, noise, sparams, wrdata

CASES = Path(__file__).parent / "cases"


def run_case(name, folder):
    shutil.copy(CASES / name, folder / name)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def synthetic(s11, s21, s12, s22, frequency=(1e8, 1e9, 2e9, 3e9)):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def test_pad_gain_match_and_noise(tmp_path):
    run_case("pad.sp", tmp_path)
    net = sparams.network(tmp_path / "pad_sp.txt")
    loss_db = 20 * math.log10(0.5012)
    assert sparams.s21_min_db(net, 0.3e9, 2.5e9) == pytest.approx(loss_db, abs=0.01)
    assert sparams.s11_max_db(net, 0.3e9, 2.5e9) < -60
    assert sparams.input_resistance(net, 1e9) == pytest.approx(50, abs=0.05)
    frequency, figure = noise.read(tmp_path / "pad_noise.txt")
    assert noise.worst_in_band(frequency, figure, 0.3e9, 2.5e9) == pytest.approx(-loss_db, abs=0.02)
    assert noise.at(frequency, figure, 1e9) == pytest.approx(-loss_db, abs=0.02)


def test_rc_mu_against_abcd(tmp_path):
    run_case("rc.sp", tmp_path)
    net = sparams.network(tmp_path / "rc_sp.txt")
    index = int(np.argmin(abs(net.f - 1e9)))
    impedance, admittance = 50.0, 1 / 200 + 2j * math.pi * net.f[index] * 1e-12
    a, b, c, d = 1 + impedance * admittance, impedance, admittance, 1.0
    denominator = a + b / 50 + c * 50 + d
    s11 = (a + b / 50 - c * 50 - d) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / 50 - c * 50 + d) / denominator
    delta = s11 * s22 - s21 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s21 * s21))
    assert sparams.mu(net)[index] == pytest.approx(expected, rel=1e-4)
    assert np.all(sparams.mu(net) > 1)


def test_mu_of_unilateral_two_port_and_port_order():
    assert sparams.mu(synthetic(0.5, 3.0, 0.0, 0.4)) == pytest.approx(np.full(4, 1 / 0.4))
    assert sparams.mu(synthetic(0.4, 3.0, 0.0, 0.5)) == pytest.approx(np.full(4, 1 / 0.5))


def test_worst_is_found_at_either_end():
    rising = synthetic(np.array([0.1, 0.2, 0.3, 0.4]), np.array([2.0, 3.0, 4.0, 5.0]), 0, 0)
    falling = synthetic(np.array([0.4, 0.3, 0.2, 0.1]), np.array([5.0, 4.0, 3.0, 2.0]), 0, 0)
    for net in (rising, falling):
        assert sparams.s21_min_db(net, 1e8, 3e9) == pytest.approx(20 * math.log10(2.0))
        assert sparams.s11_max_db(net, 1e8, 3e9) == pytest.approx(20 * math.log10(0.4))
    frequency = np.array([1e8, 1e9, 2e9, 3e9])
    assert noise.worst_in_band(frequency, np.array([3.0, 2.0, 2.5, 4.0]), 3e8, 2.5e9) == pytest.approx(3.25, abs=1e-9)
    assert noise.worst_in_band(frequency, np.array([1.0, 2.0, 3.0, 6.0]), 1e9, 3e9) == 6.0
    assert noise.worst_in_band(frequency, np.array([6.0, 3.0, 2.0, 1.0]), 1e8, 2e9) == 6.0


def test_band_ends_are_interpolated():
    net = synthetic(0.1, np.array([1.0, 10.0, 10.0, 1.0]), 0, 0)
    assert sparams.s21_min_db(net, 5e8, 2.5e9) == pytest.approx(20 * math.log10(5), abs=1e-6)
    with pytest.raises(ValueError):
        sparams.s21_min_db(net, 5e7, 2e9)


def test_noise_figure_of_a_noiseless_two_port_is_zero_and_doubles_at_source_noise():
    source = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.noise_figure_db([0.0])[0] == pytest.approx(0.0)
    assert noise.noise_figure_db([source])[0] == pytest.approx(10 * math.log10(2))
    with pytest.raises(ValueError):
        noise.noise_figure_db([-1e-9])


def test_gain_and_settling_of_a_known_envelope():
    frequency, tau, enable = 1e9, 20e-9, 100e-9
    time = np.arange(0, 500e-9, 10e-12)
    source = 0.01 * np.sin(2 * np.pi * frequency * time)
    rising = np.where(time > enable, 1 - np.exp(-(time - enable) / tau), 0.0)
    output = 5 * 0.01 / 2 * rising * np.sin(2 * np.pi * frequency * time + 0.3)
    starts = np.arange(enable, 490e-9, 1e-9)
    gain = envelope.gain_db(time, source, output, frequency, starts)
    final, settle = envelope.settle_time(starts, gain, enable)
    assert final == pytest.approx(20 * math.log10(5), abs=0.01)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle == pytest.approx(expected, abs=1.5e-9)


def test_settling_from_above_counts_the_overshoot():
    frequency, enable = 1e9, 0.0
    time = np.arange(0, 400e-9, 10e-12)
    source = np.sin(2 * np.pi * frequency * time)
    excess = 1 + 2 * np.exp(-time / 30e-9)
    output = excess * np.sin(2 * np.pi * frequency * time)
    starts = np.arange(0, 390e-9, 1e-9)
    final, settle = envelope.settle_time(starts, envelope.gain_db(time, source, output, frequency, starts), enable)
    expected = 30e-9 * math.log(2 / (10 ** (1 / 20) - 1))
    assert settle == pytest.approx(expected, abs=1.5e-9)


def test_tone_amplitude_needs_samples():
    with pytest.raises(ValueError):
        envelope.tone_amplitude([0, 1e-9], [0, 1], 1e9, [0.0])


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(wrdata.TableError):
        sparams.network(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency s_1_1 s_1_1\n1e9 0.1 oops\n")
    with pytest.raises(wrdata.TableError):
        wrdata.read(garbled, ("s_1_1",))
    short = tmp_path / "short.txt"
    short.write_text("frequency inoise_spectrum\n1e9 1e-9 5\n")
    with pytest.raises(wrdata.TableError):
        noise.read(short)
    lacking = tmp_path / "lacking.txt"
    lacking.write_text("frequency onoise_spectrum\n1e9 1e-9\n")
    with pytest.raises(wrdata.TableError):
        noise.read(lacking)
    partial = tmp_path / "partial.txt"
    partial.write_text("frequency s_1_1 s_1_1\n1e9 0.1 0.0\n2e9 0.1 0.0\n")
    with pytest.raises(wrdata.TableError):
        sparams.network(partial)


def test_settling_of_a_first_order_rise_and_of_a_ringing_fall():
    time = np.arange(0, 1e-6, 0.1e-9)
    tau, event = 20e-9, 100e-9
    rising = np.where(time > event, 1 - np.exp(-(time - event) / tau), 0.0) * 2e-3
    final, settle = envelope.settle_of(time, rising, event)
    assert final == pytest.approx(2e-3, rel=1e-3)
    assert settle == pytest.approx(tau * math.log(20), abs=0.5e-9)
    falling = 1 + np.where(time > event, np.exp(-(time - event) / tau) * np.cos(2 * np.pi * 1e8 * (time - event)), 1.0)
    final, settle = envelope.settle_of(time, falling, event)
    assert final == pytest.approx(1.0, rel=1e-3)
    envelope_end = tau * math.log(20)
    assert envelope_end - 5e-9 <= settle <= envelope_end + 0.5e-9


def test_settling_needs_a_settled_end_and_an_event_inside():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(ValueError):
        envelope.settle_of(time, time, 10e-9)
    with pytest.raises(ValueError):
        envelope.settle_of(time, np.ones_like(time), 200e-9)


def test_crossings_find_each_edge_of_a_clock_and_tell_rising_from_falling():
    time = np.arange(0, 200e-9, 0.5e-9)
    clock = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    rising = envelope.crossings(time, clock, 0.9)
    falling = envelope.crossings(time, clock, 0.9, falling=True)
    assert rising == pytest.approx([49.75e-9, 99.75e-9, 149.75e-9], abs=1e-12)
    assert falling == pytest.approx([24.75e-9, 74.75e-9, 124.75e-9, 174.75e-9], abs=1e-12)
    with pytest.raises(ValueError):
        envelope.crossings(time[::-1], clock, 0.9)


def test_window_mean_of_a_ramp_and_of_a_step():
    time = np.linspace(0, 10, 1001)
    assert envelope.window_mean(time, 2 * time, 2, 4) == pytest.approx(6.0)
    assert envelope.window_mean(time, np.where(time < 5, 1.0, 3.0), 0, 10) == pytest.approx(2.0, abs=0.01)
    with pytest.raises(ValueError):
        envelope.window_mean(time, time, 8, 12)


def test_printed_values_are_read_by_their_whole_label():
    log = "Note: op\nlive = 6.2e-01\nlive_b = 7.0e-01\n@m.x.m[vds] - @m.x.m[vdsat] = 2.5e-01\n"
    assert bench.printed(log, "live") == pytest.approx(0.62)
    assert bench.printed(log, "@m.x.m[vds] - @m.x.m[vdsat]") == pytest.approx(0.25)
    with pytest.raises(bench.BenchError):
        bench.printed(log, "absent")
    with pytest.raises(bench.BenchError):
        bench.printed("live = failed\n", "live")


def tone_record(amplitude=6.3e-3, gain=5.0, frequency=1e9, stop=100e-9):
    time = np.arange(0, stop, 10e-12)
    source = amplitude * np.sin(2 * np.pi * frequency * time)
    output = gain * amplitude / 2 * np.sin(2 * np.pi * frequency * time + 1.0)
    return time, source, output


def test_gain_of_a_known_tone_in_both_directions():
    starts = np.arange(10e-9, 90e-9, 1e-9)
    time, source, output = tone_record(gain=5.0)
    assert envelope.gain_db(time, source, output, 1e9, starts) == pytest.approx(np.full(80, 20 * math.log10(5)), abs=1e-6)
    time, source, output = tone_record(gain=0.5)
    assert envelope.gain_db(time, source, output, 1e9, starts) == pytest.approx(np.full(80, -20 * math.log10(2)), abs=1e-6)


def test_a_missing_weak_or_garbled_source_tone_fails():
    starts = np.arange(10e-9, 90e-9, 1e-9)
    time, source, output = tone_record()
    with pytest.raises(ValueError, match="below"):
        envelope.gain_db(time, np.zeros_like(time), output, 1e9, starts)
    with pytest.raises(ValueError, match="below"):
        envelope.gain_db(time, source * 0.1, output, 1e9, starts)
    with pytest.raises(ValueError, match="below"):
        envelope.gain_db(time, np.where(time < 50e-9, source, 0.0), output, 1e9, starts)
    noise = np.random.default_rng(1).normal(0, 30e-3, len(time))
    with pytest.raises(ValueError):
        envelope.gain_db(time, noise, output, 1e9, starts)
    other = 6.3e-3 * np.sin(2 * np.pi * 1.05e9 * time)
    with pytest.raises(ValueError, match="more than a tone"):
        envelope.gain_db(time, other, output, 1e9, starts)
    clipped = np.clip(source, -2e-3, 2e-3)
    with pytest.raises(ValueError, match="more than a tone"):
        envelope.gain_db(time, clipped, output, 1e9, starts)
    garbled = source.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        envelope.gain_db(time, garbled, output, 1e9, starts)


def test_a_record_too_short_for_the_tone_fails():
    time, source, output = tone_record(stop=50e-9)
    with pytest.raises(ValueError, match="outside the record"):
        envelope.gain_db(time, source, output, 1e9, np.arange(10e-9, 60e-9, 1e-9))
    with pytest.raises(ValueError, match="outside the record"):
        envelope.gain_db(time, source, output, 1e9, [49.5e-9])
    coarse = np.arange(0, 50e-9, 0.25e-9)
    with pytest.raises(ValueError, match="too few samples"):
        envelope.gain_db(coarse, np.sin(2 * np.pi * 1e9 * coarse), np.sin(2 * np.pi * 1e9 * coarse), 1e9, [10e-9])
    with pytest.raises(ValueError, match="no windows"):
        envelope.gain_db(time, source, output, 1e9, [])
    with pytest.raises(ValueError, match="no tone"):
        envelope.gain_db(time, source, np.zeros_like(time), 1e9, [10e-9])
