"""Events read from transient records: phase ends of the search, enable edges and the supply ramp."""
import numpy as np
import pytest

from tabard import edges

STEP_NS = 0.25
LEVEL = 0.9


def logic(time, rises, falls, start_high=False):
    """A 1.8 V logic record with 1 ns edges that begin at the given times; each crosses LEVEL 0.5 ns later."""
    level = 1.8 if start_high else 0.0
    corners = [(time[0], level)]
    for at, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        corners += [(at, level), (at + 1, 1.8 if high else 0.0)]
        level = corners[-1][1]
    corners.append((time[-1], level))
    points, values = zip(*corners)
    return np.interp(time, points, values)


def search(tracks=None, compares=None):
    """Sample and comparator clock of a five-bit search: bit k starts at 300 + 200 k ns.

    Sample rises at 100 ns, falls 50 ns into each bit and rises again 150 ns in, and falls once more at
    1400 ns as the search ends. The comparator clock rises 100 ns into each bit and falls 150 ns in.
    """
    starts = 300 + 200 * np.arange(5)
    tracks = list(starts + 50) if tracks is None else tracks
    compares = list(starts + 100) if compares is None else compares
    time = np.arange(0, 1600, STEP_NS)
    sample = logic(time, [100] + list(starts + 150), tracks + [1400])
    compare_clock = logic(time, compares, list(starts + 150))
    return time, sample, compare_clock


def test_phase_ends_of_a_search_alternate_and_lie_at_the_crossings():
    ends = edges.phase_ends(*search(), LEVEL)
    expected = np.column_stack((300 + 200 * np.arange(5) + 50.5, 300 + 200 * np.arange(5) + 100.5)).ravel()
    assert ends == pytest.approx(expected, abs=1e-9)
    assert len(ends) == 10


def test_a_swapped_phase_end_fails():
    starts = list(300 + 200 * np.arange(5))
    tracks = [start + 50 for start in starts]
    compares = [start + 100 for start in starts]
    tracks[2], compares[2] = starts[2] + 110, starts[2] + 60
    with pytest.raises(ValueError, match="alternate"):
        edges.phase_ends(*search(tracks, compares), LEVEL)


def test_a_missing_phase_end_fails():
    starts = list(300 + 200 * np.arange(5))
    time, sample, compare_clock = search(compares=[start + 100 for start in starts[:4]])
    with pytest.raises(ValueError, match="comparator clock rose 4"):
        edges.phase_ends(time, sample, compare_clock, LEVEL)
    time = np.arange(0, 1600, STEP_NS)
    held_high = logic(time, [100], [1400])
    with pytest.raises(ValueError, match="sample fell 0"):
        edges.phase_ends(time, held_high, search()[2], LEVEL)
    extra = search(compares=[start + 100 for start in starts] + [1450])
    with pytest.raises(ValueError, match="comparator clock rose 6"):
        edges.phase_ends(*extra, LEVEL)


def test_least_before_events_in_both_orders():
    time = np.arange(0.0, 100.0, 1.0)
    events = np.array([20.0, 60.0])
    falling = 1 - time / 100
    rising = time / 100
    assert edges.least_before(time, falling, events, 1.0) == pytest.approx(0.41)
    assert edges.least_before(time, rising, events, 1.0) == pytest.approx(0.19)
    assert edges.least_before(time, rising, events, 10.0) == pytest.approx(0.10)
    with pytest.raises(ValueError):
        edges.least_before(time, rising, np.array([0.5]), 1.0)
    with pytest.raises(ValueError):
        edges.least_before(time, rising, np.array([]), 1.0)


def test_sleep_and_wake_are_the_edges_of_en():
    time = np.arange(0, 3000, STEP_NS)
    enable = logic(time, [2000], [1550], start_high=True)
    assert edges.sleep_and_wake(time, enable, LEVEL) == pytest.approx((1550.5, 2000.5), abs=1e-9)
    later = logic(time, [2400], [1700], start_high=True)
    assert edges.sleep_and_wake(time, later, LEVEL) == pytest.approx((1700.5, 2400.5), abs=1e-9)
    ramped = logic(time, [15, 1500], [1000])
    assert edges.sleep_and_wake(time, ramped, LEVEL) == pytest.approx((1000.5, 1500.5), abs=1e-9)


def test_en_without_its_wake_or_with_two_sleeps_fails():
    time = np.arange(0, 3000, STEP_NS)
    with pytest.raises(ValueError, match="rose 0 times"):
        edges.sleep_and_wake(time, logic(time, [], [1550], start_high=True), LEVEL)
    with pytest.raises(ValueError, match="fell 2 times"):
        edges.sleep_and_wake(time, logic(time, [1000, 2000], [500, 1550], start_high=True), LEVEL)
    with pytest.raises(ValueError, match="fell 0 times"):
        edges.sleep_and_wake(time, np.full_like(time, 1.8), LEVEL)


def test_ramp_start_of_a_supply():
    time = np.arange(0, 100, 0.1)
    supply = np.interp(time, [0, 10, 20, 100], [0, 0, 1.8, 1.8])
    assert edges.ramp_start(time, supply) == pytest.approx(10.1, abs=1e-9)
    late = np.interp(time, [0, 30, 40, 100], [0, 0, 1.62, 1.62])
    assert edges.ramp_start(time, late) == pytest.approx(30.1, abs=1e-9)
    with pytest.raises(ValueError):
        edges.ramp_start(time, np.full_like(time, 1.8))
    with pytest.raises(ValueError):
        edges.ramp_start(time, np.zeros_like(time))
